"""Own check of two layout rules: latch-up tie distance and wide-line metal spacing."""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype
ACTIV, CONT, PSD, NSD_BLOCK = (1, 0), (6, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK, DIGISUB, IND = (31, 0), (46, 21), (60, 0), (27, 0)
METAL1, TOPMETAL2 = (8, 0), (134, 0)
METALN = [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]

# latch-up: any part of N+ Activ in the substrate within this of a substrate tie (LU.b)
LU_B_UM = 20.0
# the disk that grows the ties has this many corners; it lies inside the circle, so distances err high
DISK_CORNERS = 128
# distances are found to this (um)
RESOLUTION_UM = 0.005


@dataclasses.dataclass(frozen=True)
class Spacing:
    """Space beside a line wider than width, over a parallel run above run."""
    rule: str
    metal: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float
    recommended: bool = False


# rule values from the kit's DRC rule deck, sections 5.16, 5.17 and 5.25
SPACINGS = [Spacing("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22), Spacing("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6)]
for _number, (_name, _layer) in enumerate(METALN, start=2):
    SPACINGS += [Spacing(f"M{_number}.e", _name, _layer, 0.39, 1.0, 0.24),
                 Spacing(f"M{_number}.f", _name, _layer, 10.0, 10.0, 0.6)]
SPACINGS.append(Spacing("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0, recommended=True))
# layers a rule cannot do without; the others may be absent
REQUIRED = {"Activ": ACTIV, "Metal1": METAL1}


class RuleError(RuntimeError):
    """The check cannot run on this input."""


@dataclasses.dataclass(frozen=True)
class Finding:
    rule: str
    what: str
    passed: bool
    worst_um: float = None
    margin_um: float = None
    where: tuple = None
    note: str = ""
    places: int = 0

    def line(self):
        status = "ok" if self.passed else "VIOLATION"
        at = f" at ({self.where[0]:.3f}, {self.where[1]:.3f}) um" if self.where else ""
        if self.worst_um is None:
            result = self.note + at
        else:
            margin = "" if self.margin_um is None else f", margin {self.margin_um:+.3f} um"
            result = f"worst {self.worst_um:.3f} um{at}{margin}" + (f"; {self.note}" if self.note else "")
        if self.places:
            result += f"; {self.places} place{'s' * (self.places > 1)} past the limit"
        return f"{self.rule:<7} {status:<9} {self.what}: {result}"


class Drawing:
    """A flat view of one cell's layers."""

    def __init__(self, gds, cell=None):
        path = Path(gds)
        if not path.is_file():
            raise RuleError(f"{path}: no such GDS")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
        if cell is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise RuleError(f"{path}: {len(tops)} top cells; name one with --cell")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(cell)
            if self.top is None:
                raise RuleError(f"{path}: no cell {cell}")
        self.path = path
        self.dbu = self.layout.dbu

    def drawn(self, layer):
        """True when the cell holds shapes on the layer."""
        index = self.layout.find_layer(*layer)
        return index is not None and not db.Region(self.top.begin_shapes_rec(index)).is_empty()

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
        return region.merged()

    def require(self, name, rule):
        if not self.drawn(REQUIRED[name]):
            raise RuleError(f"{self.path}: no {name} {REQUIRED[name][0]}/{REQUIRED[name][1]} in cell "
                            f"{self.top.name}; {rule} cannot run")

    def um(self, point):
        return (point.x * self.dbu, point.y * self.dbu)


def disk(radius):
    """A polygon of DISK_CORNERS corners on a circle of radius (database units)."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_CORNERS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_CORNERS)))
                       for k in range(DISK_CORNERS)])


def latchup(drawing):
    """LU.b: the farthest part of N+ Activ outside NWell from a contacted substrate tie."""
    what = f"N+ Activ outside NWell within {LU_B_UM:g} um of a substrate tie"
    drawing.require("Activ", "LU.b")
    # derivations as in the kit's DRC rule deck (common derivations, section 7.2 Latch-up)
    chip = db.Region(drawing.top.bbox().enlarged(1, 1))
    digisub = drawing.region(DIGISUB)
    pwell = chip - drawing.region(PWELL_BLOCK) - drawing.region(NWELL) - (digisub - digisub.sized(-1))
    activ = drawing.region(ACTIV)
    psd = drawing.region(PSD)
    nplus = (activ - (psd + drawing.region(NSD_BLOCK))) & pwell
    # stricter than the deck in two ways: every part of the N+ area counts, not the area as a
    # whole, and a tie needs a contact on it
    ties = ((activ & psd) & pwell).interacting(drawing.region(CONT))
    if nplus.is_empty():
        return Finding("LU.b", what, True, note="no N+ Activ outside NWell, nothing to tie")
    if ties.is_empty():
        return Finding("LU.b", what, False, where=drawing.um(nplus.bbox().center()),
                       note="no contacted substrate tie, N+ Activ centred")

    def beyond(radius):
        return nplus - ties.minkowski_sum(disk(radius)) if radius > 0 else nplus

    outside = beyond(round(LU_B_UM / drawing.dbu)).count()
    # bisect on the radius that covers every N+ part
    near, far = 0, (nplus + ties).bbox().width() + (nplus + ties).bbox().height()
    step = max(1, round(RESOLUTION_UM / drawing.dbu))
    while far - near > step:
        middle = (near + far) // 2
        if beyond(middle).is_empty():
            far = middle
        else:
            near = middle
    worst = far * drawing.dbu
    spot = drawing.um(beyond(near).bbox().center())
    return Finding("LU.b", what, outside == 0, worst, LU_B_UM - worst, spot, places=outside)


def run_along(part, other):
    """Length of part projected onto other (database units)."""
    direction = other.p2 - other.p1
    length = direction.length()
    if length == 0:
        return 0
    ends = sorted(((point - other.p1).x * direction.x + (point - other.p1).y * direction.y) / length
                  for point in (part.p1, part.p2))
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def wide_spacing(drawing, spacing):
    """Smallest space beside a line wider than the rule's width, over a run above the rule's length."""
    what = (f"{spacing.metal} wider than {spacing.width_um:g} um, run above {spacing.run_um:g} um, "
            f"space at least {spacing.space_um:g} um" + (" (recommended)" if spacing.recommended else ""))
    if spacing.metal in REQUIRED:
        drawing.require(spacing.metal, spacing.rule)
    elif not drawing.drawn(spacing.layer):
        return Finding(spacing.rule, what, True, note=f"no {spacing.metal} drawn")
    dbu = drawing.dbu
    metal = drawing.region(spacing.layer)
    # wide parts: what survives shrinking by half the width and growing back
    source = metal - drawing.region(IND) if spacing.layer == TOPMETAL2 else metal
    half = round(spacing.width_um / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return Finding(spacing.rule, what, True, note=f"no {spacing.metal} line wider than {spacing.width_um:g} um")
    wide_edges = wide.edges()
    window = round(2 * spacing.space_um / dbu)
    run = round(spacing.run_um / dbu)
    worst, places, limit = None, 0, round(spacing.space_um / dbu)
    for pair in metal.space_check(window, False, db.Metrics.Projection, None, None, None).each():
        # the run is measured along the wide part of either side
        longest = 0
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([edge]) & wide_edges).each():
                longest = max(longest, run_along(part, other))
        if longest > run:
            places += pair.distance() < limit
            if worst is None or pair.distance() < worst.distance():
                worst = pair
    if worst is None:
        return Finding(spacing.rule, what, True,
                       note=f"no other {spacing.metal} within {window * dbu:g} um of such a line "
                            f"(margin at least {window * dbu - spacing.space_um:+.3f} um)")
    space = worst.distance() * dbu
    return Finding(spacing.rule, what, places == 0, space, space - spacing.space_um,
                   drawing.um(worst.bbox().center()), places=places)


def check(gds, cell=None):
    """All findings on one cell; raises RuleError when a check cannot run."""
    drawing = Drawing(gds, cell)
    return [latchup(drawing)] + [wide_spacing(drawing, spacing) for spacing in SPACINGS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/rules.py", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        findings = check(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding.line())
    failed = [finding.rule for finding in findings if not finding.passed]
    print(f"rules: {len(failed)} violated" + (f" ({', '.join(failed)})" if failed else "") + f" of {len(findings)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
