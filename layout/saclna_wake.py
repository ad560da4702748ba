"""Layout of the wake-up control, saclna_wake: the enable buffers, the delay resistor and cap, the
squaring inverters, the fast-charge NOR and its fcb inverter, and the gain select."""

import argparse

from draw import Drawing, snap

# device sizes in um, as in the schematic
SIZES = {
    "lp": {"w": 4.0, "l": 0.13}, "ln": {"w": 2.0, "l": 0.13},        # Xpl Xnl, low
    "gp": {"w": 2.0, "l": 0.13}, "gn": {"w": 2.0, "l": 0.13},        # Xpg1 Xpg2 and Xng1 Xng2, 1 um each
    "ep": {"w": 2.0, "l": 0.13}, "en": {"w": 1.0, "l": 0.13},        # Xpe Xne, enb
    "nd": {"w": 0.5, "l": 0.13},                                     # Xnd, the delay's discharge
    "ap": {"w": 0.5, "l": 0.26}, "an": {"w": 0.5, "l": 0.26},        # Xpa Xna, ena
    "p1": {"w": 1.0, "l": 0.5}, "n1": {"w": 0.5, "l": 0.5},          # Xp1 Xn1, d1
    "p2": {"w": 0.5, "l": 0.13}, "n2": {"w": 0.5, "l": 0.13},        # Xp2 Xn2, den
    "fp": {"w": 4.0, "l": 0.13}, "fn": {"w": 2.0, "l": 0.13},        # Xpf2 Xpf1 in series, Xnf2 Xnf1, 2 and 1 um each
    "bp": {"w": 2.0, "l": 0.13}, "bn": {"w": 1.0, "l": 0.13},        # Xpb Xnb, fcb
    # Xrd, 385 um as the model counts a bend (leff = (b + 1) l + 0.727 um b, 384.96 um): eighteen
    # segments of 20.7 um, on the 5 nm grid, and seventeen bends
    "rd": {"w": 0.5, "segment": 20.7, "bends": 17},
    "cd": 22.4,                                                      # Xcd
}
# two-finger devices: the NAND's and the NOR's halves
FINGERS = {"gp": 2, "gn": 2, "fp": 2, "fn": 2}

# Two rows as in the mux: the NMOS hang from y = 0, the PMOS stand on y = GAP in one NWell, and the
# gates run through the gap. Inputs reach the gates on three Metal1 tracks across the gap; outputs
# rise on Metal2 from drain to drain. Ports leave south on Metal2, under the substrate tie row.
GAP = 2.9
T1, T2, T3 = (0.55, 0.85), (1.15, 1.45), (1.75, 2.05)   # Metal1 tracks in the gap
JUMP_LOW = (0.1, 0.4)          # Metal2 jog of the NAND's output, NMOS strip to PMOS strip
JUMP_HIGH = (GAP - 0.65, GAP - 0.35)  # Metal2 jog of the NOR's output
RISER = 0.13                   # half width of a Metal2 riser on a strip
DEV_GAP = 0.5                  # Activ to Activ between devices of a row
LINE_GAP = 0.35                # Activ to a Metal2 input line beside it
TIE = 0.4                      # tie row height
TIE_GAP = 0.5                  # NMOS Activ to the substrate tie, past the fingers' poly ends
TAP_GAP = 0.75                 # PMOS Activ to the NWell tie, as in the mux
PORT_DROP = 0.6                # ports' Metal2 below the tie row
RES_SPACE = 0.6                # the delay resistor's EXTBlock above the NWell
CAP_SPACE = 0.55               # the delay cap's bottom plate to the dly stack's Metal5
VSS_REACH = 1.8                # the tie row past the rows' east end, under the cap's plate stack


def finger(kinds):
    return max(SIZES[k]["w"] / FINGERS.get(k, 1) for k in kinds)


NMOS_KINDS = ("ln", "gn", "en", "nd", "an", "n1", "n2", "fn", "bn")
PMOS_KINDS = ("lp", "gp", "ep", "ap", "p1", "p2", "fp", "bp")
VSS_Y = -finger(NMOS_KINDS) - TIE_GAP - TIE
SOUTH = VSS_Y - PORT_DROP
TAP_Y = GAP + finger(PMOS_KINDS) + TAP_GAP


def centre(box):
    return box.center().x


class Wake(Drawing):
    """The wake cell's drawing, its devices placed by the rows' edges that face the gap."""

    def __init__(self):
        super().__init__("saclna_wake")

    def nmos(self, kind, x):
        s = SIZES[kind]
        ng = FINGERS.get(kind, 1)
        return self.mos("nmos", s["w"], s["l"], ng, x, -s["w"] / ng)

    def pmos(self, kind, x):
        s = SIZES[kind]
        ng = FINGERS.get(kind, 1)
        return self.mos("pmos", s["w"], s["l"], ng, x, GAP)

    def column(self, n, p):
        """Poly of each finger pair from the NMOS through the gap into the PMOS."""
        for fn, fp in zip(n.fingers, p.fingers):
            self.rect("GatPoly", fn.left, 0.0, fn.right, GAP)

    def riser(self, x, y1, y2):
        self.rect("Metal2", x - RISER, y1, x + RISER, y2)

    def drain_n(self, dev, strip):
        """Via1 on an NMOS strip, inside its Activ."""
        self.strip_via(dev.strips[strip], dev.activ.bottom + 0.1, -0.1)

    def drain_p(self, dev, strip):
        """Via1 on a PMOS strip, inside its Activ."""
        self.strip_via(dev.strips[strip], GAP + 0.1, dev.activ.top - 0.1)

    def track_via(self, x, track):
        """Via1 from a Metal2 riser centred on x onto a Metal1 track."""
        self.vias("Via1", x - RISER, track[0], x + RISER, track[1], margin=(0.02, 0.05))

    def track(self, x1, x2, track):
        self.rect("Metal1", x1, track[0], x2, track[1])

    def gate(self, f, track):
        """A gate contact on a finger at a track's height; returns the finger's centre."""
        self.gate_contact(f, sum(track) / 2)
        return centre(f)

    def port(self, x, name, y2):
        """A port's Metal2 from the south edge up to y2, labelled at the south edge."""
        self.riser(x, SOUTH, y2)
        self.label("Metal2", name, x, SOUTH + 0.2)

    def to_vss(self, dev, strip):
        s = dev.strips[strip]
        self.rect("Metal1", s.left, VSS_Y + TIE - 0.1, s.right, s.bottom + 0.1)

    def to_vdd(self, dev, strip):
        s = dev.strips[strip]
        self.rect("Metal1", s.left, s.top - 0.1, s.right, TAP_Y + 0.1)


def draw_logic(wk):
    """The gates west to east: low's inverter, the NAND of gs and en, enb's buffer, the discharge
    switch, ena's buffer, the two squaring inverters, the NOR of enb and den, and fcb's inverter.
    Returns the x of the dly and ena risers and the row's east end."""
    x = 0.0
    d = {}

    def place(name, n_kind, p_kind, gap_after=DEV_GAP):
        nonlocal x
        n = wk.nmos(n_kind, x)
        p = wk.pmos(p_kind, x) if p_kind else None
        d[name] = (n, p)
        x = n.activ.right + gap_after
        return n, p

    # low = not lowb: drain on the west strip, where low leaves south
    ln, lp = place("low", "ln", "lp", gap_after=LINE_GAP)
    x_gs = snap(x + RISER)                         # gs line
    x = x_gs + RISER + 0.23
    # NAND: fingers gs then en; NMOS strips lowb, gx, vss; PMOS strips vdd, lowb, vdd
    gn, gp = place("nand", "gn", "gp", gap_after=LINE_GAP)
    x_en = snap(x + RISER)                         # en line
    x = x_en + RISER + LINE_GAP
    # enb = not en: source west, enb east
    en_, ep = place("enb", "en", "ep")
    # Xnd: NMOS alone, source west, dly east
    nd, _ = place("nd", "nd", None)
    # ena = not enb
    an, ap = place("ena", "an", "ap")
    # d1 = not dly, den = not d1
    n1, p1 = place("d1", "n1", "p1")
    n2, p2 = place("den", "n2", "p2")
    # NOR: fingers den then enb; NMOS strips vss, fc, vss; PMOS strips fc, fx, vdd
    fn, fp = place("fc", "fn", "fp")
    # fcb = not fc
    bn, bp = place("fcb", "bn", "bp", gap_after=0.0)

    for n, p in d.values():
        if p:
            wk.column(n, p)
    # one pSD over the PMOS row, so that the devices' own pSD leave no notch between them
    wk.rect("pSD", lp.activ.left - 0.18, GAP - 0.3, bp.activ.right + 0.18, GAP + finger(PMOS_KINDS) + 0.3)
    f = nd.fingers[0]
    wk.rect("GatPoly", f.left, 0.0, f.right, T2[1])

    # sources to the rails
    for dev, strip in ((ln, 1), (gn, 2), (en_, 0), (nd, 0), (an, 0), (n1, 0), (n2, 0), (fn, 0), (fn, 2), (bn, 0)):
        wk.to_vss(dev, strip)
    for dev, strip in ((lp, 1), (gp, 0), (gp, 2), (ep, 0), (ap, 0), (p1, 0), (p2, 0), (fp, 2), (bp, 0)):
        wk.to_vdd(dev, strip)

    # inputs: gs and en up from the south edge onto T1; gs to the NAND's first finger, en to its
    # second and to enb's buffer
    wk.port(x_gs, "gs", T1[1])
    wk.track_via(x_gs, T1)
    wk.track(x_gs - RISER, wk.gate(gn.fingers[0], T1), T1)
    wk.port(x_en, "en", T1[1])
    wk.track_via(x_en, T1)
    wk.track(wk.gate(gn.fingers[1], T1), wk.gate(en_.fingers[0], T1), T1)

    # lowb: the NMOS's west strip, a jog at the gap's foot, the PMOS's middle strip; on T3 to low's
    # inverter
    xa, xb = centre(gn.strips[0]), centre(gp.strips[1])
    wk.drain_n(gn, 0)
    wk.drain_p(gp, 1)
    wk.riser(xa, gn.activ.bottom + 0.1, JUMP_LOW[1])
    wk.rect("Metal2", xa - RISER, JUMP_LOW[0], xb + RISER, JUMP_LOW[1])
    wk.riser(xb, JUMP_LOW[0], gp.activ.top - 0.1)
    wk.track_via(xb, T3)
    wk.track(wk.gate(ln.fingers[0], T3), xb + RISER, T3)

    # low: drains joined, and south
    x_low = centre(ln.strips[0])
    wk.drain_n(ln, 0)
    wk.drain_p(lp, 0)
    wk.port(x_low, "low", lp.activ.top - 0.1)

    # enb: drains joined, south to its port, and on T2 to the discharge switch, ena's buffer and the
    # NOR's second finger
    x_enb = centre(en_.strips[1])
    wk.drain_n(en_, 1)
    wk.drain_p(ep, 1)
    wk.port(x_enb, "enb", ep.activ.top - 0.1)
    wk.track_via(x_enb, T2)
    wk.gate(nd.fingers[0], T2)
    wk.gate(an.fingers[0], T2)
    wk.track(x_enb - RISER, wk.gate(fn.fingers[1], T2), T2)

    # dly: the discharge switch's drain, up to the delay resistor; on T3 to the first squarer
    x_dly = centre(nd.strips[1])
    wk.drain_n(nd, 1)
    wk.riser(x_dly, nd.activ.bottom + 0.1, TAP_Y + TIE)
    wk.track_via(x_dly, T3)
    wk.track(x_dly - RISER, wk.gate(n1.fingers[0], T3), T3)

    # ena: drains joined, up to the delay resistor
    x_ena = centre(an.strips[1])
    wk.drain_n(an, 1)
    wk.drain_p(ap, 1)
    wk.riser(x_ena, an.activ.bottom + 0.1, TAP_Y + TIE)

    # d1 on T1 to the second squarer, den on T3 to the NOR's first finger
    for n, p, nxt, track in ((n1, p1, n2.fingers[0], T1), (n2, p2, fn.fingers[0], T3)):
        xs = centre(n.strips[1])
        wk.drain_n(n, 1)
        wk.drain_p(p, 1)
        wk.riser(xs, n.activ.bottom + 0.1, p.activ.top - 0.1)
        wk.track_via(xs, track)
        wk.track(xs - RISER, wk.gate(nxt, track), track)

    # fc: the NMOS's middle strip, a jog at the gap's head, the PMOS's west strip; south to its
    # port, and on T1 to fcb's inverter
    xa, xb = centre(fn.strips[1]), centre(fp.strips[0])
    wk.drain_n(fn, 1)
    wk.drain_p(fp, 0)
    wk.port(xa, "fc", JUMP_HIGH[1])
    wk.rect("Metal2", xb - RISER, JUMP_HIGH[0], xa + RISER, JUMP_HIGH[1])
    wk.riser(xb, JUMP_HIGH[0], fp.activ.top - 0.1)
    wk.track_via(xa, T1)
    wk.track(xa - RISER, wk.gate(bn.fingers[0], T1), T1)

    # fcb: drains joined, south to its port
    x_fcb = centre(bn.strips[1])
    wk.drain_n(bn, 1)
    wk.drain_p(bp, 1)
    wk.port(x_fcb, "fcb", bp.activ.top - 0.1)

    return x_dly, x_ena, bn.activ.right


def draw_rails(wk, x1, x2, x_vss):
    """Substrate tie row under the NMOS, on to x_vss for the cap's plate, and NWell tie row over the
    PMOS, their Metal1 the rails; the NWell over the PMOS row."""
    wk.rect("Activ", x1, VSS_Y, x_vss, VSS_Y + TIE)
    wk.rect("pSD", x1 - 0.03, VSS_Y - 0.03, x_vss + 0.03, VSS_Y + TIE + 0.03)
    wk.contacts(x1, VSS_Y, x_vss, VSS_Y + TIE)
    wk.rect("Metal1", x1 - 0.2, VSS_Y + 0.05, x_vss + 0.2, VSS_Y + TIE - 0.05)
    wk.label("Metal1", "vss", x1, VSS_Y + TIE / 2)

    wk.rect("Activ", x1, TAP_Y, x2, TAP_Y + TIE)
    wk.contacts(x1, TAP_Y, x2, TAP_Y + TIE)
    wk.rect("Metal1", x1 - 0.2, TAP_Y + 0.05, x2 + 0.2, TAP_Y + TIE - 0.05)
    wk.label("Metal1", "vdd", x1, TAP_Y + TIE / 2)
    wk.rect("NWell", x1 - 0.5, GAP - 0.6, x2 + 0.5, TAP_Y + TIE + 0.5)
    return TAP_Y + TIE + 0.5


def draw_delay(wk, x_dly, x_ena, x_east, y_well):
    """Xrd over the rows, turned so that its segments run east and its two ends face west, dly at
    its foot and ena at its head; Xcd over the rows and most of Xrd, its top plate on dly through
    a tab west of its bottom plate, its bottom plate on the tie row."""
    rd = SIZES["rd"]
    # the resistor's ends are 0.13 to 0.47 um west of its origin; its EXTBlock reaches 0.65 um
    # west and 0.26 um under its lowest segment
    x_r = 1.0
    y_r = snap(y_well + RES_SPACE + 12.26)
    cell, trans = wk.pcell("rppd", {"w": rd["w"], "l": rd["segment"], "b": rd["bends"]}, x_r, y_r, rot=3)
    ends = sorted(wk.shapes_of(cell, trans, "Metal1"), key=lambda b: b.bottom)
    foot, head = ends[0], ends[-1]

    # dly: from the riser up to the foot's height and west onto it; a stack to Metal5 west of it
    # for the cap's top plate
    y1, y2 = foot.bottom - 0.05, foot.top + 0.05
    xs = (foot.left - 1.2, foot.left - 0.4)
    wk.rect("Metal1", xs[0], foot.bottom, foot.right, foot.top)
    wk.riser(x_dly, 0.0, y2)
    wk.rect("Metal2", xs[0], y1, x_dly + RISER, y2)
    wk.stack("Metal1", "Metal5", xs[0], y1, xs[1], y2, margin=(0.05, 0.05))
    wk.vias("Via1", foot.left + 0.02, foot.bottom, foot.right - 0.02, foot.top, margin=(0.02, 0.05))
    stack = (xs, (y1, y2))

    # ena: from its riser on Metal3 up to the head's height and west onto it
    y1, y2 = head.bottom - 0.05, head.top + 0.05
    wk.stack("Metal2", "Metal3", x_ena - RISER, TAP_Y - 0.2, x_ena + RISER, TAP_Y + TIE + 0.2, margin=(0.03, 0.05))
    wk.rect("Metal2", x_ena - RISER, TAP_Y - 0.2, x_ena + RISER, TAP_Y + TIE + 0.2)
    wk.rect("Metal3", x_ena - 0.15, TAP_Y - 0.2, x_ena + 0.15, y2)
    wk.rect("Metal1", xs[0], head.bottom, head.right, head.top)
    wk.stack("Metal1", "Metal3", xs[0], y1, xs[1], y2, margin=(0.05, 0.05))
    wk.vias("Via1", head.left + 0.02, head.bottom, head.right - 0.02, head.top, margin=(0.02, 0.05))
    wk.rect("Metal2", xs[0], y1, head.right, y2)
    wk.rect("Metal3", xs[0], y1, x_ena + 0.15, y2)

    # Xcd: bottom plate from the tie row up, east of the dly stack
    cd = SIZES["cd"]
    x_c = snap(stack[0][1] + CAP_SPACE + 0.6)
    y_c = snap(VSS_Y + 0.6 - 0.05)
    cell, trans = wk.pcell("cmim", {"w": cd, "l": cd}, x_c, y_c)
    bottom = wk.shapes_of(cell, trans, "Metal5")[0]
    top = wk.shapes_of(cell, trans, "TopMetal1")[0]

    # top plate: a tab west over a TopVia1 on the dly stack
    (sx1, sx2), (sy1, sy2) = stack
    xv, yv = (sx1 + sx2) / 2, (sy1 + sy2) / 2
    wk.rect("Metal5", sx1, sy1 - 0.1, sx2, sy2 + 0.1)
    wk.rect("TopVia1", xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)
    wk.rect("TopMetal1", xv - 0.63, yv - 0.9, top.left + 1.0, yv + 0.9)

    # bottom plate: a stack on the tie row east of the rows
    xt = (x_east + 0.6, x_east + VSS_REACH)
    wk.stack("Metal1", "Metal5", xt[0], VSS_Y + 0.05, xt[1], VSS_Y + TIE - 0.05, margin=(0.05, 0.02))
    return bottom


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/saclna_wake.gds")
    args = parser.parse_args()
    wk = Wake()
    x_dly, x_ena, x_east = draw_logic(wk)
    y_well = draw_rails(wk, -0.3, x_east + 0.3, x_east + VSS_REACH)
    draw_delay(wk, x_dly, x_ena, x_east, y_well)
    wk.write(args.output)


if __name__ == "__main__":
    main()
