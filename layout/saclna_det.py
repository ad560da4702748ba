"""Layout of the squaring detector, saclna_det."""

import argparse

from draw import Drawing, snap

# device sizes in um, as in the schematic
SIZES = {
    "pair": {"wf": 4.0, "l": 0.13},             # Xload and Xsquare, one finger each
    "head": {"w": 24.0, "l": 0.13, "ng": 4},
    "nand": {"wf": 1.0, "l": 0.13},             # two fingers a side, one for en and one for tm
    "sink": {"w": 32.0, "l": 0.13, "ng": 8},    # Xsinkt and Xsinkb
    # Xfeed, 96 um: four segments and three bends, as the core folds Rnc
    "feed": {"w": 0.5, "segment": 23.455, "bends": 3},
    "filter": {"w": 2.0, "l": 2.3},
    "couple": 8.2,
    "craw": 26.0,
    "cdet": 26.0,
}

# dummy fingers at each end of the matched pair; gate, source and drain on the pair's source
# (supply), so that they carry no current and LVS drops them as shorted devices
DUMMIES = 1

# rows
Y_NMOS = 1.3                 # sink and NAND NMOS Activ
Y_PMOS = Y_NMOS + 5.5        # header, pair and NAND PMOS Activ
BUS = 1.0                    # source and drain bus height

# columns
X_EN, X_TM = 0.3, 0.9        # en and tm lanes down to the south edge
X_NAND = 3.6                 # NAND Activ, NMOS under PMOS
X_IREF = 5.25                # iref lane between the NAND and the sink
X_SINK = 5.92                # Xsinkb Activ, Xsinkt east of it; the header above
DEV_GAP = 0.6                # Activ to Activ between devices of a row
PAIR_GAP = 0.8               # header Activ to pair Activ
X_FEED = 16.0                # Xfeed body, west edge
X_RAW = 19.0                 # raw line up the east side
X_FILTER, Y_FILTER = 0.3, 6.6  # Xfilter body, west of the well
CAP_GAP = 0.2                # a big cap's plate to the column
Y_TIE = 0.0                  # substrate tie row


class Det(Drawing):
    """The detector's drawing, with the small wiring forms it repeats."""

    def __init__(self):
        super().__init__("saclna_det")

    def gate_pad(self, finger, y, metal_west=None, metal_east=None):
        """A contacted poly pad on a finger at height y (bottom of the pad); Metal1 over it, widened
        west or east to the given x."""
        cx = finger.center().x
        self.rect("GatPoly", cx - 0.15, y, cx + 0.15, y + 0.34)
        self.rect("Cont", cx - 0.08, y + 0.09, cx + 0.08, y + 0.25)
        x1 = cx - 0.155 if metal_west is None else metal_west
        x2 = cx + 0.155 if metal_east is None else metal_east
        self.rect("Metal1", x1, y + 0.02, x2, y + 0.32)
        return cx

    def cap(self, side, x, y):
        """A cap_cmim of the given side at x, y; returns the plate boxes (Metal5 bottom, TopMetal1 top)."""
        cell, trans = self.pcell("cmim", {"w": side, "l": side}, x, y)
        return self.shapes_of(cell, trans, "Metal5")[0], self.shapes_of(cell, trans, "TopMetal1")[0]


def draw_nmos(det):
    """The tie row, the stacked sink and the NAND's NMOS."""
    sink = SIZES["sink"]
    nand = SIZES["nand"]
    wf = sink["w"] / sink["ng"]
    sb = det.mos("nmos", sink["w"], sink["l"], sink["ng"], X_SINK, Y_NMOS)
    st = det.mos("nmos", sink["w"], sink["l"], sink["ng"], sb.activ.right + DEV_GAP, Y_NMOS)
    nn = det.mos("nmos", 2 * nand["wf"], nand["l"], 2, X_NAND, Y_NMOS)
    a = {"sb": sb, "st": st, "nn": nn}

    # substrate ties under the row
    x1, x2 = nn.activ.left - 0.3, st.activ.right + 0.3
    det.rect("Activ", x1, Y_TIE, x2, Y_TIE + 0.5)
    det.rect("pSD", x1 - 0.03, Y_TIE - 0.03, x2 + 0.03, Y_TIE + 0.53)
    det.contacts(x1, Y_TIE, x2, Y_TIE + 0.5)
    a["tie"] = (Y_TIE + 0.05, Y_TIE + 0.45)
    det.rect("Metal1", x1, a["tie"][0], x2, a["tie"][1])

    # Xsinkb: even strips vss, down to the ties; odd strips sinkm
    for i, s in enumerate(sb.strips):
        if i % 2 == 0:
            det.rect("Metal1", s.left, a["tie"][0], s.right, Y_NMOS + 0.1)
        else:
            det.strip_via(s, Y_NMOS + 2.3, Y_NMOS + 2.3 + BUS)
    # Xsinkt: even strips sinkm, odd strips raw
    for i, s in enumerate(st.strips):
        lo = Y_NMOS + 2.3 if i % 2 == 0 else Y_NMOS + 0.3
        det.strip_via(s, lo, lo + BUS)
    det.rect("Metal2", sb.strips[1].left - 0.05, Y_NMOS + 2.3, st.strips[-1].right + 0.05, Y_NMOS + 2.3 + BUS)
    a["raw_bus"] = (Y_NMOS + 0.3, Y_NMOS + 0.3 + BUS)

    # gates on iref, one strap over both; iref down a lane to the south edge
    bar = det.strap(sb.fingers + st.fingers, Y_NMOS + wf, "top", metal2=False)
    det.rect("Metal1", X_IREF, bar[0], sb.fingers[0].center().x, bar[1])
    det.rect("Metal2", X_IREF, Y_TIE, X_IREF + 0.3, bar[1])
    det.vias("Via1", X_IREF, bar[0], X_IREF + 0.3, bar[1], margin=0.05)
    det.label("Metal2", "iref", X_IREF + 0.15, Y_TIE + 0.25)

    # NAND NMOS: en then tm in series from off to vss
    det.rect("Metal1", nn.strips[2].left, a["tie"][0], nn.strips[2].right, Y_NMOS + 0.1)
    det.strip_via(nn.strips[0], Y_NMOS + 0.2, Y_NMOS + 0.8)
    return a


def draw_pmos(det, a):
    """The header, the matched pair with its dummies, the NAND's PMOS, the well and its tie."""
    nand, head, pair = SIZES["nand"], SIZES["head"], SIZES["pair"]
    nn = a["nn"]
    np_ = det.mos("pmos", 2 * nand["wf"], nand["l"], 2, X_NAND, Y_PMOS)
    hd = det.mos("pmos", head["w"], head["l"], head["ng"], a["sb"].activ.left, Y_PMOS)
    ng = 2 + 2 * DUMMIES
    pr = det.mos("pmos", ng * pair["wf"], pair["l"], ng, hd.activ.right + PAIR_GAP, Y_PMOS)
    a.update(np=np_, hd=hd, pr=pr)

    # NAND gates: one poly line each from the NMOS up to the PMOS, en contacted below tm
    for fn, fp in zip(nn.fingers, np_.fingers):
        det.rect("GatPoly", fn.left, fn.top, fn.right, fp.bottom)
    for finger, lane, y in ((nn.fingers[0], X_EN, Y_NMOS + 1.9), (nn.fingers[1], X_TM, Y_NMOS + 2.9)):
        det.gate_pad(finger, y, metal_west=lane)
        det.vias("Via1", lane, y + 0.02, lane + 0.3, y + 0.32, margin=0.05)
        det.rect("Metal2", lane, Y_TIE, lane + 0.3, y + 0.32)
    det.label("Metal2", "en", X_EN + 0.15, Y_TIE + 0.25)
    det.label("Metal2", "tm", X_TM + 0.15, Y_TIE + 0.25)

    # off: NAND drains on a Metal2 line to the header's gate strap under it
    y_off = (Y_PMOS - 0.51, Y_PMOS - 0.22)
    s = nn.strips[0]
    det.rect("Metal2", s.center().x - 0.15, Y_NMOS + 0.2, s.center().x + 0.15, y_off[1])
    s = np_.strips[1]
    det.strip_via(s, Y_PMOS + 0.2, Y_PMOS + 0.8)
    det.rect("Metal2", s.center().x - 0.15, y_off[0], s.center().x + 0.15, Y_PMOS + 0.8)
    det.strap(hd.fingers, Y_PMOS, "bottom")
    det.rect("Metal2", nn.strips[0].center().x - 0.15, y_off[0], hd.fingers[0].center().x, y_off[1])

    # the well's tie above the header; header and NAND sources up to it
    top = hd.activ.top
    x1, x2 = np_.activ.left, hd.activ.right
    det.rect("Activ", x1, top + 0.75, x2, top + 1.25)
    det.contacts(x1, top + 0.75, x2, top + 1.25)
    det.rect("Metal1", x1, top + 0.2, x2, top + 1.2)
    det.label("Metal1", "vdd", (x1 + x2) / 2, top + 0.7)
    for s in hd.strips[0::2]:
        det.rect("Metal1", s.left, top - 0.1, s.right, top + 0.5)
    for s in np_.strips[0::2]:
        det.rect("Metal1", s.left, np_.activ.top - 0.1, s.right, top + 0.5)
    det.rect("NWell", np_.activ.left - 0.5, Y_PMOS - 0.9, pr.activ.right + 0.9, top + 1.75)

    # pair: one row on one diffusion, dummies, load (diode), squarer, dummies, every finger 4 um by
    # 0.13 um and upright; load and squarer share the raw strip between them, sources and dummies on supply
    fingers, strips = pr.fingers, pr.strips
    load, square = fingers[DUMMIES], fingers[DUMMIES + 1]
    raw = strips[DUMMIES + 1]
    supply = [s for s in strips if s is not raw]
    for s in hd.strips[1::2] + supply:
        det.strip_via(s, Y_PMOS + 0.3, Y_PMOS + 0.3 + BUS)
    det.rect("Metal2", hd.strips[1].left - 0.05, Y_PMOS + 0.3, supply[-1].right + 0.05, Y_PMOS + 0.3 + BUS)

    # dummy gates: out past the row's ends below it, contacted, onto the outer strip
    y = Y_PMOS - 0.52
    for k in range(DUMMIES):
        for f, s, sign in ((fingers[k], strips[0], -1), (fingers[-1 - k], strips[-1], 1)):
            edge = pr.activ.left if sign < 0 else pr.activ.right
            far = edge + sign * (0.5 + 0.51 * k)
            det.rect("GatPoly", min(far, f.left), y, max(far, f.right), y + 0.34)
            cx = far - sign * 0.16
            det.rect("Cont", cx - 0.08, y + 0.09, cx + 0.08, y + 0.25)
            det.rect("Metal1", min(far + sign * 0.03, s.left), y + 0.01, max(far + sign * 0.03, s.right),
                     Y_PMOS + 0.1)

    # load: gate contacted below and tied to the raw strip
    det.gate_pad(load, y, metal_east=raw.right)
    det.rect("Metal1", raw.left, y + 0.02, raw.right, Y_PMOS + 0.1)

    # squarer: gate contacted above, straight up to the coupling cap's bottom plate
    cx = det.gate_pad(square, pr.activ.top + 0.18)
    det.rect("Metal1", cx - 0.155, pr.activ.top + 0.2, cx + 0.155, pr.activ.top + 0.9)
    det.stack("Metal1", "Metal5", cx - 0.24, pr.activ.top + 0.6, cx + 0.24, pr.activ.top + 1.05)
    a["gate_stack"] = (cx, pr.activ.top + 0.6)

    # raw: the pair's drain up to Metal4, and down on Metal3 to the sink's raw bus
    y_raw = (Y_PMOS + 2.3, Y_PMOS + 2.3 + BUS)
    det.strip_via(raw, *y_raw, high="Metal3")
    xr = raw.center().x
    det.stack("Metal3", "Metal4", xr - 0.15, y_raw[0], xr + 0.15, y_raw[1])
    det.rect("Metal3", xr - 0.15, a["raw_bus"][0], xr + 0.15, y_raw[1])
    det.vias("Via2", xr - 0.15, a["raw_bus"][0], xr + 0.15, a["raw_bus"][1])
    a["raw_m4"] = (xr + 0.15, y_raw)


def draw_passives(det, a):
    """Xcouple over the pair, Xfeed and the raw line east, Xfilter west; Cdet west and Craw east."""
    pr = a["pr"]

    # Xcouple over the pair: bottom plate gate, reached by the squarer's stack; top plate out
    cc = SIZES["couple"]
    xg, yg = a["gate_stack"]
    plate, top = det.cap(cc, snap(xg - cc / 2), snap(yg + 0.5))
    det.label("TopMetal1", "out", top.center().x, top.center().y)

    # Xfeed turned over, its ends at the top: west end gate, east end raw
    fd = SIZES["feed"]
    width = (fd["bends"] + 1) * fd["w"] + fd["bends"] * 0.18
    cell, trans = det.pcell("rppd", {"w": fd["w"], "l": fd["segment"], "b": fd["bends"]},
                            snap(X_FEED + width), 26.0, rot=2)
    gate_end, raw_end = det.shapes_of(cell, trans, "Metal1")
    y_end = (min(gate_end.bottom, raw_end.bottom) - 0.05, max(gate_end.top, raw_end.top) + 0.05)
    det.stack("Metal1", "Metal5", gate_end.left, y_end[0], gate_end.right, y_end[1])
    xw = plate.right - 0.3
    det.rect("Metal5", xw, y_end[0], gate_end.right, y_end[1])
    det.rect("Metal5", xw, plate.top - 0.5, xw + 0.5, y_end[1])

    # raw line up the east side: from the sink's raw bus to Xfeed's raw end
    rb = a["raw_bus"]
    det.rect("Metal2", a["st"].strips[1].left - 0.05, rb[0], X_RAW + 0.8, rb[1])
    # the bus reaches west to the pair's raw line
    det.rect("Metal2", a["raw_m4"][0] - 0.3, rb[0], a["st"].strips[1].left, rb[1])
    det.rect("Metal3", X_RAW, rb[0], X_RAW + 0.3, y_end[1])
    det.stack("Metal1", "Metal3", raw_end.left, y_end[0], raw_end.right, y_end[1])
    det.rect("Metal3", raw_end.left, y_end[0], X_RAW + 0.3, y_end[1])

    # Craw east: bottom plate vss, top plate raw through a tab over a stack on the raw bus
    craw = SIZES["craw"]
    x_craw = snap(X_RAW + 0.8 + 0.25 + CAP_GAP + 0.6)
    bottom, top = det.cap(craw, x_craw, 0.6)
    det.stack("Metal2", "Metal5", X_RAW - 0.1, rb[0] - 0.1, X_RAW + 0.8, rb[1] + 0.1)
    xv, yv = X_RAW + 0.35, sum(rb) / 2
    det.rect("TopVia1", xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)
    det.rect("TopMetal1", xv - 0.63, yv - 0.9, top.left + 1.0, yv + 0.9)
    a["craw"] = bottom

    # Xfilter west of the well: top end raw on Metal4, bottom end det
    fl = SIZES["filter"]
    cell, trans = det.pcell("rppd", {"w": fl["w"], "l": fl["l"]}, X_FILTER, Y_FILTER)
    det_end, raw_end = sorted(det.shapes_of(cell, trans, "Metal1"), key=lambda b: b.bottom)
    xr, y_raw = a["raw_m4"]
    det.stack("Metal1", "Metal4", raw_end.left + 0.1, raw_end.bottom, raw_end.left + 0.9, y_raw[0] + 0.6)
    det.rect("Metal4", raw_end.left + 0.1, y_raw[0], xr, y_raw[0] + 0.6)

    # Cdet west: bottom plate vss, top plate det through a tab over a stack on Xfilter's end
    cdet = SIZES["cdet"]
    x_cdet = snap(X_FILTER - 0.2 - CAP_GAP - 0.6 - cdet)
    bottom, top = det.cap(cdet, x_cdet, 0.6)
    ys = (det_end.top - 0.65, det_end.top)
    det.stack("Metal1", "Metal5", det_end.left + 0.1, ys[0], det_end.left + 0.9, ys[1])
    xv, yv = det_end.left + 0.5, sum(ys) / 2
    det.rect("TopVia1", xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)
    det.rect("TopMetal1", top.right - 1.0, yv - 0.9, xv + 0.63, yv + 0.9)
    det.label("TopMetal1", "det", top.right - 1.0, yv)
    a["cdet"] = bottom

    # both bottom plates to the tie row
    ty = a["tie"]
    det.rect("Metal1", a["cdet"].right - 2.0, ty[0], a["nn"].activ.left, ty[1])
    det.rect("Metal1", a["st"].activ.right, ty[0], a["craw"].left + 2.0, ty[1])
    det.stack("Metal1", "Metal5", a["cdet"].right - 2.0, ty[0], a["cdet"].right - 0.5, ty[1], margin=0.02)
    det.stack("Metal1", "Metal5", a["craw"].left + 0.5, ty[0], a["craw"].left + 2.0, ty[1], margin=0.02)
    det.label("Metal1", "vss", a["nn"].activ.left, sum(ty) / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/saclna_det.gds")
    args = parser.parse_args()
    det = Det()
    a = draw_nmos(det)
    draw_pmos(det, a)
    draw_passives(det, a)
    det.write(args.output)


if __name__ == "__main__":
    main()
