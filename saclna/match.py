"""Matching of the detector's drawn pair, read from the GDS: the squarer and its diode load.

The load is the PMOS finger whose gate is on one of its own diffusions (a diode); the squarer's
fingers share the load's drain and source and have their gate elsewhere. A dummy finger has its
source and drain on one net, so it carries no current. The pair must lie in one orientation with
one W and L, in one row on one pitch, interleaved or common-centroid, with a dummy finger at the
pitch beyond each end of the row.
"""

import argparse
import dataclasses
import sys

from saclna.rgate import ACTIV, CONT, GATPOLY, METALS, PROBE_UM, PSD, VIAS, GeometryError, open_cell

DRAWN_GDS = "build/gds/saclna_det.gds"
DRAWN_CELL = "saclna_det"
# positions, widths and lengths that differ by less than this are equal (um)
TOLERANCE_UM = 0.005


class MatchError(ValueError):
    """The drawing is missing, unreadable or holds no pair that the check can read."""


class Unmatched(ValueError):
    """The pair is read, and is not drawn as a matched pair."""


@dataclasses.dataclass(frozen=True)
class Finger:
    """One PMOS gate finger: centre, orientation, size in um, and the nets of its gate and sides."""
    x: float
    y: float
    upright: bool
    width: float
    length: float
    span: tuple
    gate: object
    sides: tuple

    @property
    def along(self):
        """Position along a row of fingers of its orientation."""
        return self.x if self.upright else self.y

    @property
    def shorted(self):
        return self.sides[0] == self.sides[1]

    @property
    def diode(self):
        return not self.shorted and self.gate in self.sides

    def where(self):
        return f"({self.x:.3f}, {self.y:.3f}) um"


def read_fingers(gds=DRAWN_GDS, cell=DRAWN_CELL):
    """Every PMOS gate finger of the cell, with the nets that its gate and diffusions reach."""
    import klayout.db as db
    try:
        layout, top = open_cell(gds, cell)
    except GeometryError as error:
        raise MatchError(str(error)) from None
    dbu = layout.dbu
    top.flatten(-1, True)

    def drawn(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    activ, gatpoly, psd = drawn(ACTIV), drawn(GATPOLY), drawn(PSD)
    channels = activ & gatpoly & psd
    if channels.is_empty():
        raise MatchError(f"{gds}: cell {cell} has no PMOS gate finger (GatPoly AND Activ AND pSD)")

    # conductors, channels cut
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    conductors = {"pdiff": (activ & psd) - gatpoly, "ndiff": activ - psd - gatpoly, "poly": gatpoly - activ,
                  "Cont": drawn(CONT)}
    for name, layer in METALS + VIAS:
        conductors[name] = drawn(layer)
    for name, region in conductors.items():
        l2n.register(region, name)
        l2n.connect(region)
    for name in ("pdiff", "ndiff", "poly"):
        l2n.connect(conductors[name], conductors["Cont"])
    l2n.connect(conductors["Cont"], conductors["Metal1"])
    for (metal, _), (via, _), (upper, _) in zip(METALS, VIAS, METALS[1:]):
        l2n.connect(conductors[metal], conductors[via])
        l2n.connect(conductors[via], conductors[upper])
    l2n.extract_netlist()

    def net_at(layer, point):
        net = l2n.probe_net(conductors[layer], point)
        return None if net is None else net.cluster_id

    contacted = {}

    def gate_net(point):
        """The net of the poly at point if a contact reaches it, else None."""
        net = l2n.probe_net(conductors["poly"], point)
        if net is None:
            return None
        if net.cluster_id not in contacted:
            contacted[net.cluster_id] = not l2n.shapes_of_net(net, conductors["Cont"], True).is_empty()
        return net.cluster_id if contacted[net.cluster_id] else None

    step = round(PROBE_UM / dbu)
    fingers = []
    for polygon in channels.each():
        box = polygon.bbox()
        centre = box.center()
        where = f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"
        if not polygon.is_box():
            raise MatchError(f"{gds}: PMOS gate finger at {where} is not a rectangle")
        probes = {"left": db.Point(box.left - step, centre.y), "right": db.Point(box.right + step, centre.y),
                  "bottom": db.Point(centre.x, box.bottom - step), "top": db.Point(centre.x, box.top + step)}
        diffusion = {side: net_at("pdiff", point) for side, point in probes.items()}
        across = diffusion["left"] is not None and diffusion["right"] is not None
        along = diffusion["bottom"] is not None and diffusion["top"] is not None
        if across == along:
            raise MatchError(f"{gds}: PMOS gate finger at {where} has no source and drain on two opposite sides")
        sides, ends = (("left", "right"), ("bottom", "top")) if across else (("bottom", "top"), ("left", "right"))
        gates = {gate_net(probes[end]) for end in ends} - {None}
        if len(gates) > 1:
            raise MatchError(f"{gds}: PMOS gate finger at {where} has its two ends on two contacted nets")
        width, length = (box.height(), box.width()) if across else (box.width(), box.height())
        span = (box.bottom, box.top) if across else (box.left, box.right)
        fingers.append(Finger(centre.x * dbu, centre.y * dbu, across, width * dbu, length * dbu,
                              (span[0] * dbu, span[1] * dbu), gates.pop() if gates else None,
                              tuple(diffusion[side] for side in sides)))
    return fingers


def find_pair(fingers):
    """The load's and the squarer's fingers: a diode-connected PMOS and the PMOS beside it in the circuit."""
    groups = {}
    for finger in fingers:
        if finger.diode:
            source = finger.sides[0] if finger.sides[1] == finger.gate else finger.sides[1]
            groups.setdefault((finger.gate, source), []).append(finger)
    if not groups:
        raise MatchError("no diode-connected PMOS finger: the load is not found")
    pairs = []
    for (drain, source), load in groups.items():
        squarer = [f for f in fingers if set(f.sides) == {drain, source} and f.gate not in (drain, source)]
        if squarer:
            pairs.append((load, squarer))
    if not pairs:
        raise MatchError("no PMOS finger shares the diode load's drain and source: the squarer is not found")
    if len(pairs) > 1:
        raise MatchError(f"{len(pairs)} diode loads have a squarer beside them: the pair is ambiguous")
    load, squarer = pairs[0]
    if len({f.gate for f in squarer}) > 1:
        raise MatchError("the squarer's fingers have their gates on more than one net")
    return load, squarer


def same(a, b):
    return abs(a - b) < TOLERANCE_UM


def check(fingers):
    """A line describing the matched pair; raises Unmatched with the reason when it is not one."""
    load, squarer = find_pair(fingers)
    pair = load + squarer
    upright = {f.upright for f in pair}
    if len(upright) > 1:
        count = sum(f.upright for f in pair)
        raise Unmatched(f"the squarer's and the load's fingers lie in two orientations: {count} upright, "
                        f"{len(pair) - count} lying")
    if any(not same(f.width, pair[0].width) or not same(f.length, pair[0].length) for f in pair):
        sizes = ", ".join(sorted({f"W {f.width:g} um L {f.length:g} um" for f in pair}))
        raise Unmatched(f"the squarer's and the load's fingers differ in W or L ({sizes})")
    if any(not same(f.span[0], pair[0].span[0]) or not same(f.span[1], pair[0].span[1]) for f in pair):
        raise Unmatched("the squarer's and the load's fingers are not in one row: their channels do not line up")

    # the row: every PMOS finger in line with the pair
    start, end = ("west", "east") if pair[0].upright else ("south", "north")
    row = sorted((f for f in fingers if f.upright == pair[0].upright and same(f.span[0], pair[0].span[0])
                  and same(f.span[1], pair[0].span[1])), key=lambda f: f.along)
    where = [i for i, f in enumerate(row) if f in pair]
    first, last = where[0], where[-1]
    if last - first + 1 != len(pair):
        intruder = next(f for f in row[first:last + 1] if f not in pair)
        raise Unmatched(f"a finger of another device sits in the pair's row between its fingers, at {intruder.where()}")
    steps = [b.along - a.along for a, b in zip(row[first:last], row[first + 1:last + 1])]
    pitch = steps[0] if steps else None
    if any(not same(s, pitch) for s in steps):
        raise Unmatched(f"the pair's fingers are not on one pitch ({', '.join(f'{s:.3f}' for s in steps)} um)")

    # interleaved, or with the two devices' centroids together
    order = "".join("L" if f in load else "S" for f in row[first:last + 1])
    interleaved = all(a != b for a, b in zip(order, order[1:]))
    centroid = same(sum(f.along for f in load) / len(load), sum(f.along for f in squarer) / len(squarer))
    if not (interleaved or centroid):
        raise Unmatched(f"the pair is neither interleaved nor common-centroid (order {order}, {start} to {end})")

    # dummies at both ends, on the pair's pitch, of the pair's W and L
    counts = []
    for name, index, step in ((start, first - 1, -1), (end, last + 1, 1)):
        count, edge = 0, row[first if step < 0 else last]
        while 0 <= index < len(row):
            finger = row[index]
            if not (finger.shorted and same(abs(finger.along - edge.along), pitch)
                    and same(finger.width, edge.width) and same(finger.length, edge.length)):
                break
            count, edge, index = count + 1, finger, index + step
        if count == 0:
            beside = f"; the next finger in line is at {row[index].where()}" if 0 <= index < len(row) else ""
            raise Unmatched(f"no dummy finger at the {name} end of the pair's row, on its pitch with its W and L "
                            f"and its source and drain on one net{beside}")
        counts.append(count)
    kind = "interleaved" if interleaved else "common-centroid"
    return (f"load {len(load)} finger{'s' * (len(load) > 1)}, squarer {len(squarer)} "
            f"finger{'s' * (len(squarer) > 1)}, W {pair[0].width:g} um, L {pair[0].length:g} um, "
            f"{'upright' if pair[0].upright else 'lying'}, in one row {kind} ({order}, pitch {pitch:.3f} um), "
            f"dummies {counts[0]} at the {start} end and {counts[1]} at the {end} end")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saclna.match", description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=DRAWN_GDS)
    parser.add_argument("--cell", default=DRAWN_CELL)
    arguments = parser.parse_args(argv)
    try:
        text = check(read_fingers(arguments.gds, arguments.cell))
    except (MatchError, Unmatched) as error:
        print(f"match: FAIL, {arguments.gds}, cell {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print(f"match: {arguments.gds}, cell {arguments.cell}: {text}")
    print("match: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
