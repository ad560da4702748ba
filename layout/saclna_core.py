"""Layout of the LNA core, saclna_core."""

import argparse

from draw import RING_W, TIE_W, Device, Drawing, db, ring, snap, tie_column

# device sizes in um, as in the schematic
SIZES = {
    "m1": {"groups": 6, "fingers": 8, "wf": 4.0, "l": 0.13},
    "m2": {"groups": 6, "fingers": 8, "wf": 4.0, "l": 0.13},
    "unit": {"wf": 4.0, "l": 0.13},  # M3 M3C M4 M4C M5 Md and their dummies
    "fcn": {"w": 12.0, "l": 0.13, "ng": 2},
    "fcp": {"w": 24.0, "l": 0.13, "ng": 4},
    "mp": {"w": 16.0, "l": 0.5, "ng": 2},  # Mp5 Mp6
    "pdi": {"w": 2.0, "l": 0.13},
    "pdc": {"w": 1.0, "l": 0.13},
    # 190 um in six segments: extracted 191.1 um, simulated 188.9 um
    "rb": {"w": 0.5, "segment": 30.87, "bends": 5},
    "rc": {"w": 1.0, "l": 19.2},
    "rl": {"w": 20.0, "l": 6.5},
    "cin": 31.6,
    "ccas": 22.4,
    # low-gain mode
    "sh": {"w": 24.0, "l": 0.13, "ng": 6},
    "se": {"w": 40.0, "l": 0.13, "ng": 10},  # drawn by hand, contacts on half of each strip
    "pad": {"w": 20.0, "l": 0.13, "ng": 5},
    "rpad": {"w": 4.0, "l": 2.46},
    # Rgsh and Rgpad, 38 um as the model counts a bend (0.727 um): two segments and a bend
    "rg": {"w": 0.5, "segment": 18.635, "bends": 1},
    # Rnc, 96 um: four segments and three bends
    "rnc": {"w": 0.5, "segment": 23.455, "bends": 3},
    "cc": 30.0,
}

# finger ends of M1 that carry a gate strap
M1_STRAP_ENDS = ("bottom", "top")

# array spacings
TIE_GAP = 0.31     # device Activ to tie Activ
UNIT_GAP = 0.31    # between one-finger devices
ROW_GAP = 1.4      # M1 row to M2 row, Activ to Activ
BUS = 1.5          # source and drain bus height

# block origins and edges
X_WEST, X_EAST = -3.0, 47.5    # port edges
Y_RL_TOP = 21.5                # Rl body's top end, under the vdd bar
X_MP, Y_MP = 25.0, 13.2        # Mp5 Activ
X_CCAS, Y_CCAS = 24.0, 12.6    # Ccas MIM
X_RC, Y_RC = 36.4, 12.8        # Rc body
X_RB, Y_RB = 37.8, -4.0        # Rb, turned over
X_FCN, Y_FC = 39.0, -10.0      # FC gate Activ
X_SPINE = 45.5                 # vdd down the east side
# low-gain devices on the input side
X_LG = -9.9                    # west edge: tie column and the low line
X_SE, Y_SE = -9.2, 5.2         # series switch Activ
X_SH, Y_SH = -5.6, -7.4        # rfg shunt Activ, at Cin's corner under the ring
X_CC, Y_CC = -9.3, 11.5        # Cc MIM, over the out plane and Rl
PSD_GAP = 0.3                  # resistor pSD to an NMOS gate's poly


class Core(Drawing):
    """The core's drawing, with its two device forms of its own."""

    def __init__(self):
        super().__init__("saclna_core")

    def mos_split(self, wf, l, ng, x, y, split):
        """An NMOS drawn as the kit's PCell draws it, but with the even strips contacted below split and
        the odd strips above it, so that the two nets' Metal1 never run side by side."""
        pitch = l + 0.38
        dev = Device()
        dev.activ = db.DBox(x, y, snap(x + ng * pitch + 0.3), y + wf)
        self.rect("Activ", dev.activ.left, dev.activ.bottom, dev.activ.right, dev.activ.top)
        dev.fingers, dev.strips = [], []
        for i in range(ng):
            fx = snap(x + 0.34 + i * pitch)
            self.rect("GatPoly", fx, y - 0.18, fx + l, y + wf + 0.18)
            dev.fingers.append(db.DBox(fx, y - 0.18, fx + l, y + wf + 0.18))
        rows = [snap(y + 0.07 + j * 0.37) for j in range(int((wf - 0.14 + 0.21) / 0.37 + 1e-6))]
        for i in range(ng + 1):
            sx = snap(x + 0.07 + i * pitch)
            mine = [r for r in rows if (r + 0.16 <= y + split - 0.1 if i % 2 == 0 else r >= y + split + 0.1)]
            for r in mine:
                self.rect("Cont", sx, r, sx + 0.16, r + 0.16)
            y1, y2 = (y, mine[-1] + 0.23) if i % 2 == 0 else (mine[0] - 0.07, y + wf)
            self.rect("Metal1", sx, y1, sx + 0.16, y2)
            dev.strips.append(db.DBox(sx, y1, sx + 0.16, y2))
        return dev

    def dummy(self, dev, side, tie):
        """Gate, source and drain of a one-finger device on the tie column beside it."""
        a, cx = dev.activ, dev.fingers[0].center().x
        s = -1 if side == "bottom" else 1
        end = a.top if side == "top" else a.bottom
        self.rect("GatPoly", cx - 0.15, end + s * 0.18, cx + 0.15, end + s * 0.52)
        self.rect("Cont", cx - 0.08, end + s * 0.27, cx + 0.08, end + s * 0.43)
        self.rect("Metal1", a.left + 0.07, min(a.bottom, end + s * 0.51), a.right - 0.07, max(a.top, end + s * 0.51))
        # bridge to the tie column
        x1, x2 = min(tie + 0.06, a.left + 0.07), max(tie + 0.26, a.right - 0.07)
        self.rect("Metal1", x1, a.bottom + 1.0, x2, a.top - 1.0)


def draw_array(core):
    """M1 and M2 in finger groups, the one-finger bias devices beside them, the switches, the ring."""
    m1, m2, unit = SIZES["m1"], SIZES["m2"], SIZES["unit"]
    if (m1["groups"], m1["fingers"], m1["wf"], m1["l"]) != (m2["groups"], m2["fingers"], m2["wf"], m2["l"]):
        raise ValueError("M1 and M2 share their finger groups and tie columns")
    wf, l = m1["wf"], m1["l"]
    y1, y2 = 0.0, wf + ROW_GAP
    a = {"y1": y1, "y2": y2, "top2": y2 + wf}

    # finger groups, tie columns between
    groups1, groups2, ties = [], [], []
    x = 0.0
    for _ in range(m1["groups"]):
        groups1.append(core.mos("nmos", m1["fingers"] * wf, l, m1["fingers"], x, y1))
        groups2.append(core.mos("nmos", m2["fingers"] * wf, l, m2["fingers"], x, y2))
        x = groups1[-1].activ.right + TIE_GAP
        ties.append(x)
        x += TIE_W + TIE_GAP
    x_groups = groups1[-1].activ.right

    # one-finger devices: dummy, M3 M4 M5, dummy under dummy, M3C M4C Md, dummy
    low, high = [], []
    for _ in range(5):
        low.append(core.mos("nmos", unit["wf"], unit["l"], 1, x, y1))
        high.append(core.mos("nmos", unit["wf"], unit["l"], 1, x, y2))
        x = low[-1].activ.right + UNIT_GAP
    ties.append(x)
    x += TIE_W + TIE_GAP

    # power-down switches, one gate line
    pdi = core.mos("nmos", SIZES["pdi"]["w"], SIZES["pdi"]["l"], 1, x, y1 + 1.0)
    pdc = core.mos("nmos", SIZES["pdc"]["w"], SIZES["pdc"]["l"], 1, x, y2 + 1.0)

    # guard ring and tie columns
    ring_box = (-1.1, y1 - 0.8, pdi.activ.right + 0.5, y2 + wf + 0.8)
    ring(core, *ring_box)
    for t in ties:
        tie_column(core, t, ring_box[1], ring_box[3])
    core.label("Metal1", "vss", ring_box[0] - RING_W / 2, y2)
    a["ring"] = ring_box

    # gate straps: M1 on g1, M2 on vcas
    for g in groups1:
        for end in M1_STRAP_ENDS:
            core.strap(g.fingers, y1 if end == "bottom" else y1 + wf, end)
    for g in groups2:
        core.strap(g.fingers, y2, "bottom")
        core.strap(g.fingers, y2 + wf, "top")
    jx1, jx2 = -0.95, ties[m1["groups"] - 1] - 0.04

    # g1 ends joined on Metal2; wide bottom bar up to Cin's plate
    core.rect("Metal2", jx1, y1 - 1.3, jx2 + 0.4, y1 - 0.22)
    core.rect("Metal2", jx1, y1 + wf + 0.22, jx2 + 0.4, y1 + wf + 0.51)
    core.rect("Metal2", jx1, y1 - 1.3, jx1 + 0.4, y1 + wf + 0.51)
    core.rect("Metal2", jx2, y1 - 1.3, jx2 + 0.4, y1 + wf + 0.51)
    core.stack("Metal2", "Metal5", 0.2, y1 - 1.3, x_groups - 0.2, y1 - 0.22, margin=0.06)

    # vcas ends joined on Metal2; top bar on to the bias devices
    core.rect("Metal2", jx1, y2 - 0.51, jx2 + 0.4, y2 - 0.22)
    core.rect("Metal2", jx1, y2 + wf + 0.22, pdi.activ.left + 0.45, y2 + wf + 0.72)
    core.rect("Metal2", jx1, y2 - 0.51, jx1 + 0.4, y2 + wf + 0.72)
    core.rect("Metal2", jx2, y2 - 0.51, jx2 + 0.4, y2 + wf + 0.72)

    # source and drain buses: even strips low, odd strips high
    bx1, bx2 = -0.3, jx2 - 0.25
    for groups, y in ((groups1, y1), (groups2, y2)):
        for g in groups:
            for i, s in enumerate(g.strips):
                lo = y + 0.25 if i % 2 == 0 else y + 2.25
                core.strip_via(s, lo, lo + BUS)
        for lo in (y + 0.25, y + 2.25):
            core.rect("Metal2", bx1, lo, bx2, lo + BUS)
            core.vias("Via2", bx1 + 0.2, lo, bx2 - 0.2, lo + BUS, margin=0.06)
    core.rect("Metal3", bx1, y1 + 0.25, bx2, y1 + 0.25 + BUS)        # src
    core.rect("Metal3", bx1, y1 + 2.25, bx2, y2 + 0.25 + BUS)        # x, M1 drain to M2 source
    core.rect("Metal3", bx1, y2 + 2.25, bx2, y2 + 2.25 + BUS)        # out
    a["bus"] = (bx1, bx2)

    # src leaves west
    core.rect("Metal3", X_WEST, y1 - 1.0, bx1 + 0.1, y1 + 0.25 + BUS)
    core.label("Metal3", "src", X_WEST + 0.5, y1 + 0.4)

    draw_bias(core, a, low, high, ties[m1["groups"] - 1], ties[-1], pdi, pdc)
    return a


def draw_bias(core, a, low, high, tie_w, tie_e, pdi, pdc):
    """Wiring of the one-finger devices and the power-down switches."""
    y1, y2, top2 = a["y1"], a["y2"], a["top2"]
    dum_a, m3, m4, m5, dum_b = low
    dum_c, m3c, m4c, md, dum_d = high
    for dev, side, tie in ((dum_a, "top", tie_w), (dum_b, "top", tie_e), (dum_c, "bottom", tie_w),
                           (dum_d, "bottom", tie_e)):
        core.dummy(dev, side, tie)

    # M3 M4 M5 gates on iref, taken up on Metal3
    bar = core.strap([m3.fingers[0], m4.fingers[0], m5.fingers[0]], y1, "bottom", metal2=False)
    x_iref = m3.strips[0].left - 0.15
    core.rect("Metal1", x_iref, bar[0], m3.fingers[0].center().x, bar[1])
    core.stack("Metal1", "Metal3", x_iref, bar[0], x_iref + 0.6, bar[1], margin=0.02)
    core.rect("Metal3", x_iref, bar[0], x_iref + 0.6, y2 + 2.2)
    a["x_iref"] = x_iref

    # sources to vss: M3 to its dummy, M4 and M5 on Metal2
    core.rect("Metal1", dum_a.activ.right - 0.1, y1 + 1.0, m3.strips[0].right, y1 + 1.6)
    for s in (m4.strips[0], m5.strips[0]):
        core.strip_via(s, y1 + 0.3, y1 + 1.3)
    core.rect("Metal1", dum_b.activ.left + 0.07, y1 + 0.3, dum_b.activ.right - 0.07, y1 + 1.3)
    core.vias("Via1", dum_b.activ.left + 0.07, y1 + 0.3, dum_b.activ.right - 0.07, y1 + 1.3)
    core.rect("Metal2", m4.strips[0].left - 0.1, y1 + 0.3, dum_b.activ.right - 0.07, y1 + 1.3)

    # m3d and repx straight up
    for s in (m3.strips[1], m4.strips[1]):
        core.rect("Metal1", s.left, y1 + m3.activ.height() - 0.1, s.right, y2 + 0.1)

    # pg up on Metal4
    s = m5.strips[1]
    core.strip_via(s, y1 + 3.3, y1 + 3.8, high="Metal4")
    a["x_pg"] = x_pg = s.center().x
    core.rect("Metal4", x_pg - 0.15, y1 + 3.3, x_pg + 0.15, Y_MP - 0.3)

    # M3C M4C Md gates on vcas, Md a diode
    core.strap([m3c.fingers[0], m4c.fingers[0], md.fingers[0]], top2, "top")
    s = md.strips[0]
    core.rect("Metal1", s.left, top2 - 0.1, s.right, top2 + 0.3)

    # M3C drain to iref, M4C drain to rep
    core.strip_via(m3c.strips[0], y2 + 1.4, y2 + 2.2, high="Metal3")
    s = m4c.strips[0]
    core.strip_via(s, y2 + 1.2, y2 + 1.7)
    core.rect("Metal2", s.left - 0.05, y2 + 1.2, X_EAST, y2 + 1.7)
    core.label("Metal2", "rep", X_EAST - 0.3, y2 + 1.45)

    # cy up on Metal3 over the east dummy
    s = md.strips[1]
    core.strip_via(s, y2 + 2.8, y2 + 3.3)
    a["x_cy"] = x_cy = dum_d.activ.center().x
    core.rect("Metal2", s.left - 0.05, y2 + 2.8, x_cy + 0.2, y2 + 3.3)
    core.stack("Metal2", "Metal3", x_cy - 0.2, y2 + 2.8, x_cy + 0.2, y2 + 3.3)

    # switch drains: iref on Metal2, vcas up to its bar
    s = pdi.strips[0]
    core.strip_via(s, y1 + 2.2, y1 + 2.7)
    core.rect("Metal2", x_iref, y1 + 2.2, s.right + 0.05, y1 + 2.7)
    core.vias("Via2", x_iref, y1 + 2.2, x_iref + 0.6, y1 + 2.7)
    s = pdc.strips[0]
    core.rect("Metal1", s.left, pdc.activ.top - 0.1, s.right, top2 + 0.45)
    core.strip_via(s, top2 + 0.22, top2 + 0.6)
    # switch sources to the ring
    for d in (pdi, pdc):
        s = d.strips[1]
        core.rect("Metal1", s.left, d.activ.bottom + 0.1, a["ring"][2] + 0.1, d.activ.top - 0.1)

    # enb: one poly line, contact between the switches
    f = pdi.fingers[0]
    cx, cy = f.center().x, (pdi.activ.top + pdc.activ.bottom) / 2
    core.rect("GatPoly", f.left, pdi.activ.top, f.right, pdc.activ.bottom)
    core.rect("GatPoly", cx - 0.15, cy - 0.25, cx + 0.15, cy + 0.25)
    core.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    core.rect("Metal1", cx - 0.155, cy - 0.15, cx + 0.155, cy + 0.15)
    core.vias("Via1", cx - 0.155, cy - 0.15, cx + 0.155, cy + 0.15)
    core.rect("Metal2", cx - 0.155, cy - 0.2, X_EAST, cy + 0.2)
    core.label("Metal2", "enb", X_EAST - 0.3, cy)


def draw_passives(core, a):
    """Cin, Rl, the PMOS mirror under Ccas, Rc, and Rb with the FC gate."""
    y1, y2, top2 = a["y1"], a["y2"], a["top2"]
    bx1 = a["bus"][0]

    # Cin under M1, bottom plate g1 over M1's gate bar
    cin = SIZES["cin"]
    core.pcell("cmim", {"w": cin, "l": cin}, 0.0, y1 - 2.0 - cin)
    core.rect("Metal5", -0.6, y1 - 2.6, cin + 0.6, y1 - 0.22)
    y_rfg = y1 - 2.0 - cin / 2
    core.rect("TopMetal1", X_WEST, y_rfg - 1.2, 1.0, y_rfg + 1.2)
    core.label("TopMetal1", "rfg", X_WEST + 0.5, y_rfg)

    # Rl over M2: out below, vdd above
    # Its top end stays under the vdd bar whatever its length, and the out strap reaches it.
    rl = SIZES["rl"]
    x_rl, y_rl = 1.0, Y_RL_TOP - rl["l"]
    core.pcell("rppd", {"w": rl["w"], "l": rl["l"]}, x_rl, y_rl)
    core.rect("Metal3", bx1, y2 + 2.25, x_rl + rl["w"], y_rl - 0.13)
    core.stack("Metal1", "Metal3", x_rl + 0.02, y_rl - 0.8, x_rl + rl["w"] - 0.02, y_rl - 0.13)
    core.label("Metal3", "out", x_rl + rl["w"] / 2, top2 + 1.0)
    a["out"] = (bx1, y2 + 2.25, x_rl + rl["w"], y_rl - 0.13)
    y_vdd = Y_RL_TOP + 0.13
    core.stack("Metal1", "Metal3", x_rl + 0.02, y_vdd, x_rl + rl["w"] - 0.02, y_vdd + 0.8)
    core.rect("Metal3", X_WEST, y_vdd + 0.2, X_SPINE + 1.0, y_vdd + 2.2)
    core.label("Metal3", "vdd", X_WEST + 0.5, y_vdd + 1.2)

    # Mp5 Mp6: gates on pg, Mp5 a diode, sources and ntap on vdd
    mp = SIZES["mp"]
    mp5 = core.mos("pmos", mp["w"], mp["l"], mp["ng"], X_MP, Y_MP)
    mp6 = core.mos("pmos", mp["w"], mp["l"], mp["ng"], mp5.activ.right + 0.74, Y_MP)
    top = mp5.activ.top
    bar = core.strap(mp5.fingers + mp6.fingers, Y_MP, "bottom", metal2=False)
    s = mp5.strips[1]
    core.rect("Metal1", s.left, bar[0], s.right, Y_MP + 0.1)
    for d in (mp5, mp6):
        for s in (d.strips[0], d.strips[2]):
            core.rect("Metal1", s.left, top - 0.1, s.right, top + 0.5)
    core.rect("Metal1", mp5.activ.left, top + 0.2, mp6.activ.right, top + 1.2)
    core.rect("Activ", mp5.activ.left, top + 0.75, mp6.activ.right, top + 1.25)
    core.contacts(mp5.activ.left, top + 0.75, mp6.activ.right, top + 1.25)
    core.rect("NWell", mp5.activ.left - 0.5, Y_MP - 0.6, mp6.activ.right + 0.5, top + 1.6)
    core.stack("Metal1", "Metal3", mp5.activ.left, top + 0.6, mp6.activ.right, top + 1.2)

    # Mp6 drain down to the vcas bar
    s = mp6.strips[1]
    yc = mp6.activ.center().y
    core.strip_via(s, yc - 0.3, yc + 0.3)
    core.rect("Metal2", s.center().x - 0.15, top2 + 0.3, s.center().x + 0.15, yc + 0.3)

    # pg over from M5
    xg = mp5.fingers[0].center().x
    core.rect("Metal4", xg - 0.3, Y_MP - 0.8, a["x_pg"] + 0.15, Y_MP - 0.3)
    core.vias("Via1", xg - 0.15, bar[0], xg + 0.15, bar[1], margin=0.02)
    core.stack("Metal2", "Metal4", xg - 0.2, Y_MP - 0.9, xg + 0.2, bar[1])

    # Ccas over the PMOS: top plate vcas, bottom plate vss
    cc = SIZES["ccas"]
    core.pcell("cmim", {"w": cc, "l": cc}, X_CCAS, Y_CCAS)
    xv = a["x_iref"] - 0.36
    core.rect("TopMetal1", xv - 0.6, top2 - 0.1, xv + 1.4, Y_CCAS + 1.0)
    core.rect("TopVia1", xv + 0.19, top2 + 0.39, xv + 0.61, top2 + 0.81)
    core.rect("Metal5", xv, top2 + 0.1, xv + 0.8, top2 + 1.1)
    core.stack("Metal2", "Metal5", xv, top2 + 0.22, xv + 0.8, top2 + 0.72)
    # bottom plate down to the ring
    xr = a["ring"][2] + 0.05
    core.stack("Metal1", "Metal5", xr, y2 + 2.6, xr + 0.3, y2 + 4.6, margin=0.02)
    core.rect("Metal5", xr - 0.2, y2 + 2.6, xr + 0.5, Y_CCAS)

    # Rc under Ccas: cy below, vss to the plate above
    rc = SIZES["rc"]
    core.pcell("rppd", {"w": rc["w"], "l": rc["l"]}, X_RC, Y_RC)
    x_cy = a["x_cy"]
    core.rect("Metal3", x_cy - 0.2, y2 + 2.8, x_cy + 0.2, Y_RC - 0.13)
    core.rect("Metal1", x_cy - 0.2, Y_RC - 0.8, X_RC + rc["w"] - 0.02, Y_RC - 0.13)
    core.stack("Metal1", "Metal3", x_cy - 0.2, Y_RC - 0.8, x_cy + 0.2, Y_RC - 0.13)
    y_vss = Y_RC + rc["l"] + 0.13
    core.stack("Metal1", "Metal5", X_RC + 0.02, y_vss, X_RC + rc["w"] - 0.02, y_vss + 0.67)

    # vdd down the east side
    core.rect("Metal4", X_SPINE, Y_FC - 3.0, X_SPINE + 1.0, y_vdd + 2.2)
    core.vias("Via3", X_SPINE, y_vdd + 0.2, X_SPINE + 1.0, y_vdd + 2.2)

    # Rb turned over, its ends on the iref and g1 buses
    rb = SIZES["rb"]
    cell, trans = core.pcell("rppd", {"w": rb["w"], "l": rb["segment"], "b": rb["bends"]}, X_RB, Y_RB, rot=2)
    ends = core.shapes_of(cell, trans, "Metal1")
    y_ir, y_g1 = (Y_RB + 0.4, Y_RB + 0.85), (Y_RB + 1.1, Y_RB + 1.6)
    x_iref = a["x_iref"]
    core.rect("Metal2", x_iref, y_ir[0], X_EAST, y_ir[1])
    core.vias("Via2", x_iref, y_ir[0], x_iref + 0.6, y_ir[1])
    core.rect("Metal3", x_iref, y_ir[0], x_iref + 0.6, y1)
    core.label("Metal2", "iref", X_EAST - 0.3, sum(y_ir) / 2)
    for end, bus in ((ends[0], y_ir), (ends[-1], y_g1)):
        core.rect("Metal1", end.left, end.bottom, end.right, bus[1] + 0.05)
        core.vias("Via1", end.left, bus[0], end.right, bus[1])

    # FC gate: even strips g1, odd strips iref
    fcn_s, fcp_s = SIZES["fcn"], SIZES["fcp"]
    fcn = core.mos("nmos", fcn_s["w"], fcn_s["l"], fcn_s["ng"], X_FCN, Y_FC)
    fcp = core.mos("pmos", fcp_s["w"], fcp_s["l"], fcp_s["ng"], fcn.activ.right + 1.48, Y_FC)
    for d in (fcn, fcp):
        for i, s in enumerate(d.strips):
            bus = y_g1 if i % 2 == 0 else y_ir
            core.rect("Metal1", s.left, d.activ.top - 0.1, s.right, bus[1] + 0.05)
            core.strip_via(s, bus[0], bus[1] + 0.05)
    core.rect("Metal2", ends[-1].left, y_g1[0], fcp.activ.right, y_g1[1])
    core.stack("Metal2", "Metal5", ends[-1].left, y_g1[0], fcp.activ.right, y_g1[1], margin=0.06)
    core.rect("Metal5", cin, y_g1[0] - 0.1, fcp.activ.right, y_g1[1] + 0.1)

    # fc and fcb
    core.strap(fcn.fingers, fcn.activ.bottom, "bottom")
    core.strap(fcp.fingers, fcp.activ.bottom, "bottom")
    xf, yf = fcn.fingers[0].center().x, Y_FC - 1.4
    core.rect("Metal2", xf - 0.3, yf - 0.2, xf + 0.3, Y_FC - 0.22)
    core.rect("Metal2", xf - 0.3, yf - 0.2, X_EAST, yf + 0.2)
    core.label("Metal2", "fc", X_EAST - 0.3, yf)
    core.rect("Metal2", fcp.fingers[0].center().x, Y_FC - 0.51, X_EAST, Y_FC - 0.22)
    core.label("Metal2", "fcb", X_EAST - 0.3, Y_FC - 0.365)

    # fcp's NWell, ntap on vdd
    ya = Y_FC - 2.9
    core.rect("Activ", fcp.activ.left, ya, fcp.activ.right, ya + 0.5)
    core.contacts(fcp.activ.left, ya, fcp.activ.right, ya + 0.5)
    core.rect("Metal1", fcp.activ.left, ya + 0.05, fcp.activ.right, ya + 0.45)
    core.rect("NWell", fcp.activ.left - 0.5, ya - 0.5, fcp.activ.right + 0.5, fcp.activ.top + 0.5)
    core.stack("Metal1", "Metal4", fcp.activ.right - 1.0, ya + 0.05, fcp.activ.right, ya + 0.45, margin=0.02)
    core.rect("Metal4", fcp.activ.right - 1.0, ya - 0.2, X_SPINE + 1.0, ya + 0.45)


def draw_low_gain(core, a):
    """Xsh at Cin's corner under the ring; Xse, Rpad, Xpad down the input side; Cc over the out plane."""
    rx1, ry1, _, ry2 = a["ring"]
    ring_m1 = {"east": rx1 - 0.05, "bottom": ry1 - RING_W + 0.05, "top": ry2 + RING_W - 0.05}
    rg = SIZES["rg"]
    rg_params = {"w": rg["w"], "l": rg["segment"], "b": rg["bends"]}

    # Xse, even strips rfin and odd strips nc. Contacted on opposite halves of the finger, its rfin
    # and nc Metal1 do not run side by side: with the kit's full strips they coupled 4.7 fF, which
    # fed the tank back to rfin through Cc and cost 0.06 dB of high gain at ff_hot (0.6 fF now).
    se = SIZES["se"]
    wf = se["w"] / se["ng"]
    xse = core.mos_split(wf, se["l"], se["ng"], X_SE, Y_SE, wf / 2)
    strips = xse.strips

    # Rpad under it: top end rfin, bottom end npad
    rp = SIZES["rpad"]
    y_rp = snap(Y_SE - 0.18 - PSD_GAP - 0.61 - rp["l"])
    cell, trans = core.pcell("rppd", {"w": rp["w"], "l": rp["l"]}, X_SE + 0.2, y_rp)
    rp_low, rp_high = sorted(core.shapes_of(cell, trans, "Metal1"), key=lambda b: b.bottom)

    # rfin: the even strips down to Rpad's top end
    for s in strips[0::2]:
        core.rect("Metal1", s.left, rp_high.bottom, s.right, xse.activ.bottom + 0.1)
    core.rect("Metal1", strips[0].left, rp_high.bottom, strips[-1].right, rp_high.top)
    core.label("Metal1", "rfin", X_SE + 0.3, (rp_high.bottom + rp_high.top) / 2)

    # nc: odd strips on a Metal2 bus over their own half, up to TopMetal1 east of the switch and
    # into Cc's top plate
    ync = (xse.activ.bottom + 2.25, xse.activ.bottom + 2.25 + BUS)
    for s in strips[1::2]:
        core.strip_via(s, *ync)
    x_nc = (xse.activ.right + 0.3, ring_m1["east"] - 0.9)
    core.rect("Metal2", strips[1].left - 0.05, ync[0], x_nc[1], ync[1])
    core.stack("Metal2", "Metal5", x_nc[0], ync[0], x_nc[1], ync[1], margin=0.06)
    xc, yc = (x_nc[0] + x_nc[1]) / 2, sum(ync) / 2
    core.rect("TopVia1", xc - 0.21, yc - 0.21, xc + 0.21, yc + 0.21)
    core.rect("TopMetal1", xc - 0.85, ync[0], xc + 0.85, Y_CC + 1.0)

    # Cc over the out plane and Rl: top plate nc, bottom plate out, joined to the out plane
    # straight below its edge, so that out gains no wire
    cc = SIZES["cc"]
    core.pcell("cmim", {"w": cc, "l": cc}, X_CC, Y_CC)
    ox1, _, ox2, _ = a["out"]
    core.stack("Metal3", "Metal5", ox1 + 0.3, Y_CC - 0.4, ox2 - 0.2, Y_CC + 0.7, margin=0.06)

    # Xse's gate on low: strap on top, out to the low line at the west edge
    bar = core.strap(xse.fingers, xse.activ.top, "top", metal2=False)
    lows = [db.DBox(X_LG, bar[0], X_LG + 0.3, bar[1])]
    core.rect("Metal1", X_LG, bar[0], xse.fingers[0].center().x, bar[1])
    core.rect("Metal2", X_LG, bar[0] - 0.1, X_LG + 0.3, bar[1] + 0.15)
    core.vias("Via1", X_LG, bar[0], X_LG + 0.3, bar[1])
    core.vias("Via2", X_LG, bar[0], X_LG + 0.3, bar[1])

    # Rnc under Cc beside the TopMetal1 riser: nc end from the bus, vss end into the ring's corner
    rn = SIZES["rnc"]
    x_rn = snap(ring_m1["east"] - 0.95 - rn["w"] - rn["bends"] * (rn["w"] + 0.18))
    y_rn = snap(xse.activ.top + 0.52 + PSD_GAP + 0.61)
    cell, trans = core.pcell("rppd", {"w": rn["w"], "l": rn["segment"], "b": rn["bends"]}, x_rn, y_rn)
    nc_end, vss_end = core.shapes_of(cell, trans, "Metal1")
    core.rect("Metal2", nc_end.left, ync[0], nc_end.right, nc_end.top)
    core.vias("Via1", nc_end.left, nc_end.bottom, nc_end.right, nc_end.top)
    core.rect("Metal1", vss_end.left, vss_end.bottom, ring_m1["east"], vss_end.top)

    # Xpad under Rpad: odd strips npad up to Rpad's bottom end, even strips vss on a Metal2 bus
    pd = SIZES["pad"]
    y_pad = snap(y_rp - 0.61 - PSD_GAP - 0.18 - pd["w"] / pd["ng"])
    xpad = core.mos("nmos", pd["w"], pd["l"], pd["ng"], X_SE + 0.2, y_pad)
    for s in xpad.strips[1::2]:
        core.rect("Metal1", s.left, xpad.activ.top - 0.1, s.right, rp_low.top)
    core.rect("Metal1", xpad.strips[1].left, rp_low.bottom, xpad.strips[-1].right, rp_low.top)
    yv = (xpad.activ.bottom + 0.25, xpad.activ.bottom + 0.25 + BUS)
    for s in xpad.strips[0::2]:
        core.strip_via(s, *yv)

    # Xsh at Cin's corner: even strips vss straight up into the ring's corner over a tie row
    sh = SIZES["sh"]
    xsh = core.mos("nmos", sh["w"], sh["l"], sh["ng"], X_SH, Y_SH)
    y_bar = (xsh.activ.top + 0.3, ring_m1["bottom"] + 0.15)
    for s in xsh.strips[0::2]:
        core.rect("Metal1", s.left, xsh.activ.top - 0.1, s.right, y_bar[0] + 0.1)
    core.rect("Metal1", xsh.activ.left, y_bar[0], ring_m1["east"], y_bar[1])
    yt = (xsh.activ.top + 0.5, xsh.activ.top + 0.9)
    core.rect("Activ", xsh.activ.left, yt[0], ring_m1["east"] - 0.45, yt[1])
    core.rect("pSD", xsh.activ.left - 0.03, yt[0] - 0.03, ring_m1["east"] - 0.42, yt[1] + 0.03)
    core.contacts(xsh.activ.left, yt[0], ring_m1["east"] - 0.45, yt[1])
    # Xpad's vss bus joins the same bar
    core.rect("Metal2", X_LG, yv[0], xsh.activ.left + 0.4, yv[1])
    core.vias("Via1", xsh.activ.left, max(yv[0], y_bar[0]), xsh.activ.left + 0.4, yv[1])
    # odd strips rfg on a short Metal2 bus, up to TopMetal1 and over to Cin's top plate
    yd = (xsh.activ.bottom + 1.6, xsh.activ.bottom + 2.4)
    for s in xsh.strips[1::2]:
        core.strip_via(s, *yd)
    x_rfg = (ring_m1["east"] - 0.5, -0.85)
    core.rect("Metal2", xsh.strips[1].left - 0.05, yd[0], x_rfg[1], yd[1])
    core.stack("Metal2", "Metal5", x_rfg[0], yd[0], x_rfg[1], yd[1], margin=0.06)
    xc, yc = (x_rfg[0] + x_rfg[1]) / 2, sum(yd) / 2
    core.rect("TopVia1", xc - 0.21, yc - 0.21, xc + 0.21, yc + 0.21)
    core.rect("TopMetal1", xc - 0.65, yc - 0.85, 1.0, yc + 0.85)

    # gsh and gpad: straps below, Rgsh and Rgpad hanging from them, their low ends beside
    for dev in (xsh, xpad):
        bar = core.strap(dev.fingers, dev.activ.bottom, "bottom", metal2=False)
        y_r = snap(dev.activ.bottom - 0.52 - PSD_GAP - 0.61)
        cell, trans = core.pcell("rppd", rg_params, snap(dev.fingers[1].center().x + 0.25), y_r, rot=2)
        low_end, gate_end = core.shapes_of(cell, trans, "Metal1")
        core.rect("Metal1", gate_end.left, gate_end.bottom, gate_end.right, bar[1])
        lows.append(low_end)

    # tie column down the west edge, on Xpad's vss bus
    yc = (xpad.activ.bottom, xse.activ.top - 0.5)
    core.rect("Activ", X_LG, yc[0], X_LG + TIE_W, yc[1])
    core.rect("pSD", X_LG - 0.03, yc[0] - 0.03, X_LG + TIE_W + 0.03, yc[1] + 0.03)
    core.rect("Metal1", X_LG + 0.01, yc[0], X_LG + TIE_W - 0.01, yc[1])
    core.contacts(X_LG, yc[0] + 0.1, X_LG + TIE_W, yc[1] - 0.1)
    core.vias("Via1", X_LG + 0.01, yv[0], X_LG + TIE_W - 0.01, yv[1])

    # low: Xse's strap and the two resistor ends joined by a Metal3 line down the west edge
    for end in lows[1:]:
        core.rect("Metal2", X_LG, end.bottom, end.right, end.top)
        core.vias("Via1", end.left, end.bottom, end.right, end.top)
        core.vias("Via2", X_LG, end.bottom, X_LG + 0.3, end.top)
    core.rect("Metal3", X_LG, min(e.bottom for e in lows), X_LG + 0.3, max(e.top for e in lows))
    core.label("Metal3", "low", X_LG + 0.15, (xpad.activ.bottom + xpad.activ.top) / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/saclna_core.gds")
    args = parser.parse_args()
    core = Core()
    a = draw_array(core)
    draw_passives(core, a)
    draw_low_gain(core, a)
    core.write(args.output)


if __name__ == "__main__":
    main()
