"""Drawing primitives shared by the layout scripts: shapes, via arrays, contacts, labels, kit PCells.

No router and no generator: each cell's script places its devices and wires by coordinates.
"""

import os
import sys

# the kit's loader reads stdin's encoding
sys.stdin = open(os.devnull)
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# size and space
VIAS = {"Via1": (0.19, 0.22), "Via2": (0.19, 0.22), "Via3": (0.19, 0.22), "Via4": (0.19, 0.22),
        "TopVia1": (0.42, 0.42)}
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# substrate tie column and guard ring Activ widths
TIE_W = 0.32
RING_W = 0.4


def snap(v):
    return round(v / 0.005) * 0.005


class Device:
    """Strips, fingers and Activ box of a placed MOS, west to east."""


class Drawing:
    """One top cell in a fresh layout, 1 nm grid, and the shapes that every script draws."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.layer = {name: self.ly.layer(*ld) for name, ld in LAYERS.items()}
        self.cells = {}

    # plain shapes
    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer[layer]).insert(box)

    def label(self, layer, text, x, y):
        index = self.ly.layer(LAYERS[layer][0], 25)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def vias(self, via, x1, y1, x2, y2, margin=0.05):
        size, space = VIAS[via]
        pitch = size + space
        mx, my = margin if isinstance(margin, tuple) else (margin, margin)
        nx = int((x2 - x1 - 2 * mx + space) / pitch + 1e-6)
        ny = int((y2 - y1 - 2 * my + space) / pitch + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {via} in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        x0 = snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(via, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def stack(self, low, high, x1, y1, x2, y2, margin=0.05):
        """Pads of every metal from low to high on one box, via arrays between."""
        i, j = METALS.index(low), METALS.index(high)
        for metal in METALS[i:j + 1]:
            self.rect(metal, x1, y1, x2, y2)
        for metal in METALS[i:j]:
            self.vias(VIA_ABOVE[metal], x1, y1, x2, y2, margin)

    def contacts(self, x1, y1, x2, y2, margin=0.07):
        pitch = 0.36
        nx = max(1, int((x2 - x1 - 2 * margin + 0.2) / pitch + 1e-6))
        ny = max(1, int((y2 - y1 - 2 * margin + 0.2) / pitch + 1e-6))
        x0 = snap((x1 + x2) / 2 - (nx * pitch - 0.2) / 2)
        y0 = snap((y1 + y2) / 2 - (ny * pitch - 0.2) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect("Cont", x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + 0.16, y0 + j * pitch + 0.16)

    # kit cells
    def pcell(self, name, params, x, y, rot=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            strings = {k: (f"{v:g}u" if k in ("w", "l") else f"{v:g}") for k, v in params.items()}
            self.cells[key] = self.ly.create_cell(name, "SG13_dev", strings)
        cell = self.cells[key]
        trans = db.DTrans(rot, False, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, trans, layer):
        region = db.Region(cell.begin_shapes_rec(self.layer[layer])).merged()
        boxes = [trans * p.bbox().to_dtype(self.ly.dbu) for p in region.each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def mos(self, kind, w, l, ng, x, y):
        cell, trans = self.pcell(kind, {"w": w, "l": l, "ng": ng}, x, y)
        dev = Device()
        dev.strips = self.shapes_of(cell, trans, "Metal1")
        dev.fingers = self.shapes_of(cell, trans, "GatPoly")
        dev.activ = self.shapes_of(cell, trans, "Activ")[0]
        return dev

    # device wiring
    def strap(self, fingers, end, side, metal2=True):
        """Poly bar across the finger ends, one contact a finger, Metal1 bar, Via1s and Metal2 bar."""
        s = -1 if side == "bottom" else 1
        poly = sorted([end + s * 0.18, end + s * 0.52])
        cont = sorted([end + s * 0.27, end + s * 0.43])
        bar = sorted([end + s * 0.22, end + s * 0.51])
        self.rect("GatPoly", fingers[0].left - 0.09, poly[0], fingers[-1].right + 0.09, poly[1])
        centres = [f.center().x for f in fingers]
        for c in centres:
            self.rect("Cont", c - 0.08, cont[0], c + 0.08, cont[1])
        self.rect("Metal1", centres[0] - 0.15, bar[0], centres[-1] + 0.15, bar[1])
        if metal2:
            self.rect("Metal2", centres[0] - 0.15, bar[0], centres[-1] + 0.15, bar[1])
            for c in centres:
                self.rect("Via1", c - 0.095, bar[0] + 0.05, c + 0.095, bar[0] + 0.24)
        return bar

    def gate_contact(self, finger, y, pad=True):
        """One contact on a single finger at height y: poly pad, contact, and a Metal1 pad of legal area
        unless a wire drawn apart covers the contact."""
        cx = finger.center().x
        self.rect("GatPoly", cx - 0.15, y - 0.15, cx + 0.15, y + 0.15)
        self.rect("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
        if pad:
            self.rect("Metal1", cx - 0.13, y - 0.18, cx + 0.13, y + 0.18)

    def strip_via(self, strip, y1, y2, high="Metal2"):
        """A source or drain strip widened for Via1 and taken up to a higher metal."""
        cx = strip.center().x
        self.rect("Metal1", cx - 0.105, y1, cx + 0.105, y2)
        self.vias("Via1", cx - 0.105, y1, cx + 0.105, y2, margin=(0.01, 0.05))
        if high != "Metal2":
            self.stack("Metal2", high, cx - 0.15, y1, cx + 0.15, y2)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.ly.write(path)


def ring(drawing, x1, y1, x2, y2):
    """Substrate ring around the box x1,y1 x2,y2."""
    w = RING_W
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w), (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for bx1, by1, bx2, by2 in sides:
        drawing.rect("Activ", bx1, by1, bx2, by2)
        drawing.rect("pSD", bx1 - 0.03, by1 - 0.03, bx2 + 0.03, by2 + 0.03)
    for bx1, by1, bx2, by2 in sides[:2]:
        drawing.rect("Metal1", bx1 + 0.05, by1 + 0.05, bx2 - 0.05, by2 - 0.05)
    for bx1, by1, bx2, by2 in sides[2:]:
        drawing.rect("Metal1", bx1 + 0.05, by1 - w + 0.05, bx2 - 0.05, by2 + w - 0.05)
    drawing.contacts(x1 - w, y1 - w, x2 + w, y1)
    drawing.contacts(x1 - w, y2, x2 + w, y2 + w)
    drawing.contacts(x1 - w, y1 + 0.2, x1, y2 - 0.2)
    drawing.contacts(x2, y1 + 0.2, x2 + w, y2 - 0.2)


def tie_column(drawing, x, y1, y2):
    """Substrate tie from ring to ring, its Metal1 through the gaps in the gate bars."""
    drawing.rect("Activ", x, y1, x + TIE_W, y2)
    drawing.rect("pSD", x - 0.03, y1, x + TIE_W + 0.03, y2)
    drawing.rect("Metal1", x + 0.06, y1 - RING_W + 0.05, x + TIE_W - 0.06, y2 + RING_W - 0.05)
    drawing.contacts(x, y1 + 0.2, x + TIE_W, y2 - 0.2)
