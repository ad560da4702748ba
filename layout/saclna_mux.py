"""Layout of the test mux, saclna_mux: the NAND and inverter that select, and two transmission gates."""

import argparse

from draw import Drawing

# device sizes in um, as in the schematic
SIZES = {
    "nandp": {"w": 2.0, "l": 0.13, "ng": 2},   # Xnandp1 (en) and Xnandp2 (tm), 1 um each, vdd on both outer strips
    "nandn": {"w": 4.0, "l": 0.13, "ng": 2},   # Xnandn1 (en) and Xnandn2 (tm) in series, 2 um each, nandx between
    "invp": {"w": 2.0, "l": 0.13, "ng": 1},
    "invn": {"w": 1.0, "l": 0.13, "ng": 1},
    "detn": {"w": 10.0, "l": 0.13, "ng": 2},
    "detp": {"w": 4.0, "l": 0.13, "ng": 1},
    "repn": {"w": 2.0, "l": 0.13, "ng": 1},
    "repp": {"w": 10.0, "l": 0.13, "ng": 2},
}

# Two rows: the NMOS hang from y = 0, the PMOS stand on y = GAP, in one NWell. The gates meet in
# the gap: the NAND's and the inverter's fingers run through it, and the transmission gates'
# straps face it, their sel and selb on two Metal1 lines, which cross between the two gates.
GAP = 2.2
X_NAND = 0.0
X_INV = 1.62                 # 0.3 um of field after the NAND
X_DET = 2.75                 # detector gate, clear of the inverter's sel riser
X_REP = X_DET + 2.5          # replica gate, after the sel and selb crossing
X_WEST, X_EAST = -0.6, 7.1   # port edges
LOW = (0.22, 0.51)           # Metal1 line on the NMOS straps
HIGH = (GAP - 0.51, GAP - 0.22)  # Metal1 line on the PMOS straps
Y_EN, Y_TM = 0.43, 1.03      # the NAND's gate contacts, staggered so both leave west on Metal1
JUMP = (1.0, 1.3)            # Metal2 jumper of the crossing and of the NAND's output
RISER = 0.13                 # half width of a Metal2 riser on a strip
BAR_SPACE = 0.4              # a test riser's end to the pass side's Metal2 bar
TIE = 0.4                    # tie row height
TIE_GAP = 0.5                # NMOS Activ to the substrate tie, past the fingers' poly ends
TAP_GAP = 0.75               # PMOS Activ to the NWell tie, as in the core


def finger(kinds):
    return max(SIZES[k]["w"] / SIZES[k]["ng"] for k in kinds)


# substrate tie row under the tallest NMOS finger, NWell tie row over the tallest PMOS finger
VSS_Y = -finger(("nandn", "invn", "detn", "repn")) - TIE_GAP - TIE


def top_rail():
    """Bottom of the NWell tie's Activ."""
    return GAP + finger(("nandp", "invp", "detp", "repp")) + TAP_GAP


class Mux(Drawing):
    """The mux's drawing, its devices placed by the rows' edges that face the gap."""

    def __init__(self):
        super().__init__("saclna_mux")

    def nmos(self, size, x):
        s = SIZES[size]
        return self.mos("nmos", s["w"], s["l"], s["ng"], x, -s["w"] / s["ng"])

    def pmos(self, size, x):
        s = SIZES[size]
        return self.mos("pmos", s["w"], s["l"], s["ng"], x, GAP)

    def riser(self, strip, y1, y2):
        """A Metal2 riser centred on a strip."""
        cx = strip.center().x
        self.rect("Metal2", cx - RISER, y1, cx + RISER, y2)

    def line_via(self, x1, x2, y):
        """Via1 from a Metal2 riser or jumper onto a Metal1 line."""
        self.vias("Via1", x1, y[0], x2, y[1], margin=(0.02, 0.05))


def draw_logic(mux):
    """NAND of en and tm, its fingers shared by the NMOS and PMOS, and the inverter beside it."""
    nn, np_ = mux.nmos("nandn", X_NAND), mux.pmos("nandp", X_NAND)
    inn, inp = mux.nmos("invn", X_INV), mux.pmos("invp", X_INV)

    # fingers through the gap
    for f in nn.fingers + inn.fingers:
        mux.rect("GatPoly", f.left, 0.0, f.right, GAP)

    # en and tm leave west on Metal1
    en, tm = nn.fingers
    mux.gate_contact(en, Y_EN)
    mux.gate_contact(tm, Y_TM)
    for f, y, name in ((en, Y_EN, "en"), (tm, Y_TM, "tm")):
        mux.rect("Metal1", X_WEST, y - 0.18, f.center().x, y + 0.18)
        mux.label("Metal1", name, X_WEST + 0.2, y)

    # selb: the series NMOS's drain and the PMOS pair's middle strip, on Metal2, onto the high line
    s_n, s_p = nn.strips[0], np_.strips[1]
    mux.strip_via(s_n, nn.activ.bottom + 0.2, -0.2)
    mux.strip_via(s_p, GAP + 0.1, np_.activ.top - 0.1)
    mux.riser(s_n, nn.activ.bottom + 0.2, JUMP[1])
    mux.rect("Metal2", s_n.center().x - RISER, JUMP[0], s_p.center().x + RISER, JUMP[1])
    mux.riser(s_p, JUMP[0], np_.activ.top - 0.1)
    x_selb = s_p.center().x - RISER
    mux.line_via(x_selb, s_p.center().x + RISER, HIGH)

    # the inverter's gate on the high line
    mux.gate_contact(inn.fingers[0], sum(HIGH) / 2, pad=False)

    # sel: the inverter's drains, on Metal2, onto the low line
    s_n, s_p = inn.strips[1], inp.strips[1]
    mux.strip_via(s_n, inn.activ.bottom + 0.1, -0.1)
    mux.strip_via(s_p, GAP + 0.2, inp.activ.top - 0.2)
    mux.riser(s_n, inn.activ.bottom + 0.1, inp.activ.top - 0.2)
    x_sel = s_n.center().x - RISER
    mux.line_via(x_sel, s_n.center().x + RISER, LOW)

    # supplies: outer strips of the NAND's PMOS and the inverter's sources to the rails
    for s in (np_.strips[0], np_.strips[2], inp.strips[0]):
        mux.rect("Metal1", s.left, s.top - 0.1, s.right, top_rail() + 0.1)
    for s in (nn.strips[2], inn.strips[0]):
        mux.rect("Metal1", s.left, VSS_Y + TIE - 0.1, s.right, s.bottom + 0.1)
    return x_selb, x_sel


def draw_gate(mux, n, p):
    """A transmission gate's strips: the first strips of its NMOS and PMOS on one riser (the pass
    side, det or rep), the middle strips on another (test). A device's third strip joins its first
    on a Metal2 bar at its far end from the gap, clear of the test riser. Returns the two risers'
    centres."""
    x_pass, x_test = n.strips[0].center().x, n.strips[1].center().x
    n_bar = (n.activ.bottom + 0.2, -3.0) if len(n.strips) == 3 else None
    p_bar = (p.activ.top - 1.1, p.activ.top - 0.2) if len(p.strips) == 3 else None
    # test: middle strips, from the gap to BAR_SPACE short of a bar
    y1 = n_bar[1] + BAR_SPACE if n_bar else n.activ.bottom + 0.2
    y2 = p_bar[0] - BAR_SPACE if p_bar else p.activ.top - 0.2
    mux.strip_via(n.strips[1], y1, -0.2)
    mux.strip_via(p.strips[1], GAP + 0.2, y2)
    mux.riser(n.strips[1], y1, y2)
    # pass side: first strips whole
    mux.strip_via(n.strips[0], n.activ.bottom + 0.2, -0.2)
    mux.strip_via(p.strips[0], GAP + 0.2, p.activ.top - 0.2)
    mux.riser(n.strips[0], n.activ.bottom + 0.2, p.activ.top - 0.2)
    for d, bar in ((n, n_bar), (p, p_bar)):
        if bar:
            mux.strip_via(d.strips[2], *bar)
            mux.rect("Metal2", x_pass - RISER, bar[0], d.strips[2].center().x + RISER, bar[1])
    return x_pass, x_test


def draw_gates(mux, x_selb, x_sel):
    """Detector and replica transmission gates, their straps on the two lines, sel and selb crossed."""
    dn, dp = mux.nmos("detn", X_DET), mux.pmos("detp", X_DET)
    rn, rp = mux.nmos("repn", X_REP), mux.pmos("repp", X_REP)

    # straps into the gap
    mux.strap(dn.fingers, 0.0, "top", metal2=False)
    mux.strap(rn.fingers, 0.0, "top", metal2=False)
    mux.strap(dp.fingers, GAP, "bottom", metal2=False)
    mux.strap(rp.fingers, GAP, "bottom", metal2=False)

    # crossing: selb stub down from the high line, Metal2 jumper, stub down to the replica NMOS's
    # strap; sel up from the low line to the replica PMOS's strap between the stubs
    x_a, x_c, x_b = X_DET + 1.05, X_DET + 1.56, X_DET + 2.01
    mux.rect("Metal1", x_selb, HIGH[0], x_a + 0.26, HIGH[1])                       # selb, high, west
    mux.rect("Metal1", x_a, JUMP[0], x_a + 0.26, HIGH[1])
    mux.rect("Metal2", x_a, JUMP[0], x_b + 0.26, JUMP[1])
    mux.line_via(x_a, x_a + 0.26, JUMP)
    mux.line_via(x_b, x_b + 0.26, JUMP)
    mux.rect("Metal1", x_b, LOW[0], x_b + 0.26, JUMP[1])
    mux.rect("Metal1", x_b, LOW[0], rn.fingers[-1].center().x + 0.15, LOW[1])        # selb, low, east
    mux.rect("Metal1", x_sel, LOW[0], x_c + 0.2, LOW[1])                             # sel, low, west
    mux.rect("Metal1", x_c, LOW[0], x_c + 0.2, HIGH[1])
    mux.rect("Metal1", x_c, HIGH[0], rp.fingers[-1].center().x + 0.15, HIGH[1])      # sel, high, east

    # strips and risers; det, rep and test leave east on Metal3
    det, test_d = draw_gate(mux, dn, dp)
    rep, test_r = draw_gate(mux, rn, rp)
    for xs, y, name in (((test_d, test_r), GAP + 0.4, "test"), ((det,), GAP + 1.3, "det"),
                        ((rep,), GAP + 2.2, "rep")):
        mux.rect("Metal3", xs[0] - RISER, y, X_EAST, y + 0.4)
        for x in xs:
            mux.vias("Via2", x - RISER, y, x + RISER, y + 0.4, margin=(0.03, 0.05))
        mux.label("Metal3", name, X_EAST - 0.3, y + 0.2)
    return rp.activ.top


def draw_ties(mux):
    """Substrate tie row under the NMOS, NWell tie row over the PMOS, their Metal1 the rails."""
    x1, x2 = X_WEST + 0.2, X_EAST - 0.2
    mux.rect("Activ", x1, VSS_Y, x2, VSS_Y + TIE)
    mux.rect("pSD", x1 - 0.03, VSS_Y - 0.03, x2 + 0.03, VSS_Y + TIE + 0.03)
    mux.contacts(x1, VSS_Y, x2, VSS_Y + TIE)
    mux.rect("Metal1", X_WEST, VSS_Y + 0.05, X_EAST, VSS_Y + TIE - 0.05)
    mux.label("Metal1", "vss", X_WEST + 0.2, VSS_Y + TIE / 2)

    y = top_rail()
    mux.rect("Activ", x1, y, x2, y + TIE)
    mux.contacts(x1, y, x2, y + TIE)
    mux.rect("Metal1", X_WEST, y + 0.05, X_EAST, y + TIE - 0.05)
    mux.label("Metal1", "vdd", X_WEST + 0.2, y + TIE / 2)
    mux.rect("NWell", x1 - 0.5, GAP - 0.6, x2 + 0.5, y + TIE + 0.5)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/saclna_mux.gds")
    args = parser.parse_args()
    mux = Mux()
    x_selb, x_sel = draw_logic(mux)
    draw_gates(mux, x_selb, x_sel)
    draw_ties(mux)
    mux.write(args.output)


if __name__ == "__main__":
    main()
