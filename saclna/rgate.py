"""Gate resistance of the input device."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

# Salicided gate poly (Rsil), typical sheet resistance from the process specification, section "Rsil"
RSIL_OHM_PER_SQ = 7.0
# One contact on n+ gate poly, typical, from the process specification, section on contact resistances
CONTACT_OHM = 15.0

DRAWN_GDS = "build/gds/saclna_core.gds"
DRAWN_CELL = "saclna_core"
SOURCE_LABEL = "src"

# GDS layer and datatype
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
# bottom up; VIAS[i] joins METALS[i] to METALS[i + 1]
METALS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
          ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0))]
VIAS = [("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)),
        ("TopVia1", (125, 0)), ("TopVia2", (133, 0))]
LABEL_DATATYPES = (25, 0, 2)
# how far past a channel side the probes look
PROBE_UM = 0.01

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class GeometryError(ValueError):
    """The device geometry is missing, unreadable or impossible."""


@dataclasses.dataclass(frozen=True)
class Geometry:
    fingers: int
    finger_width_um: float
    length_um: float
    contacted_ends: int
    sheet_ohm: float = RSIL_OHM_PER_SQ

    def __post_init__(self):
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise GeometryError(f"finger count must be a whole number of at least 1, not {self.fingers!r}")
        for name in ("finger_width_um", "length_um", "sheet_ohm"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not value > 0 or value != value or value == float("inf"):
                raise GeometryError(f"{name} must be a positive number, not {value!r}")
        if self.contacted_ends not in (1, 2):
            raise GeometryError(f"a gate finger is contacted at 1 or 2 ends, not {self.contacted_ends!r}")


def effective_resistance(geometry):
    """Series gate resistance seen by the channel noise: r_sq W_f / (12 n L), four times that from one end."""
    return poly_resistance(geometry.finger_width_um, geometry.length_um, [geometry.contacted_ends] * geometry.fingers,
                           geometry.sheet_ohm)


def poly_resistance(finger_width_um, length_um, ends, sheet_ohm=RSIL_OHM_PER_SQ):
    """Fingers in parallel, each r_sq W_f / (12 L) from both ends and four times that from one."""
    if not ends or any(end not in (1, 2) for end in ends):
        raise GeometryError(f"each finger is contacted at 1 or 2 ends, not {list(ends)!r}")
    both_ends = sheet_ohm * finger_width_um / (12 * length_um)
    return 1 / sum(1 / (both_ends if end == 2 else 4 * both_ends) for end in ends)


def contact_resistance(contacts, contact_ohm=CONTACT_OHM):
    """Gate contacts, all in parallel."""
    if not isinstance(contacts, int) or contacts < 1:
        raise GeometryError(f"the gate needs at least one contact, not {contacts!r}")
    return contact_ohm / contacts


@dataclasses.dataclass(frozen=True)
class Drawn:
    """M1 as read from the drawing."""
    gds: str
    cell: str
    finger_width_um: float
    length_um: float
    ends: tuple
    contacts: int
    sheet_ohm: float = RSIL_OHM_PER_SQ
    dummies: int = 0
    one_end_at: tuple = ()

    @property
    def fingers(self):
        return len(self.ends)

    @property
    def both_ends(self):
        return sum(end == 2 for end in self.ends)

    @property
    def one_end(self):
        return sum(end == 1 for end in self.ends)

    def poly_ohm(self):
        return poly_resistance(self.finger_width_um, self.length_um, list(self.ends), self.sheet_ohm)

    def contact_ohm(self):
        return contact_resistance(self.contacts)


def open_cell(gds, cell):
    """The layout read from gds and its cell named cell; GeometryError when either is missing or unreadable."""
    import klayout.db as db
    path = Path(gds)
    if not path.is_file():
        raise GeometryError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise GeometryError(f"{path}: no cell {cell} (top cells: {names})")
    return layout, top


def _labels(layout, top):
    """Texts of the top cell on metal layers, as (metal, text, point)."""
    found = []
    for metal, (number, _) in METALS:
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found.append((metal, shape.text_string, shape.text_pos))
    return found


def read_drawn(gds=DRAWN_GDS, cell=DRAWN_CELL, source_label=SOURCE_LABEL):
    """Find M1 in a drawn cell: NMOS fingers whose diffusion is on the source port, and their gate ends."""
    import klayout.db as db
    layout, top = open_cell(gds, cell)
    dbu = layout.dbu

    def um(point):
        return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"

    # ports in the top cell only
    labels = _labels(layout, top)
    sources = [(metal, point) for metal, text, point in labels if text == source_label]
    if not sources:
        raise GeometryError(f"{gds}: no label {source_label!r} on a metal in cell {cell}")
    top.flatten(-1, True)

    def drawn(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    activ, gatpoly, psd = drawn(ACTIV), drawn(GATPOLY), drawn(PSD)
    channels = (activ & gatpoly) - psd
    if channels.is_empty():
        raise GeometryError(f"{gds}: cell {cell} has no NMOS gate finger (GatPoly AND Activ, minus pSD)")

    # conductors, channels cut
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    conductors = {"ndiff": activ - gatpoly - psd, "poly": gatpoly - activ, "Cont": drawn(CONT)}
    for name, layer in METALS + VIAS:
        conductors[name] = drawn(layer)
    for name, region in conductors.items():
        l2n.register(region, name)
        l2n.connect(region)
    l2n.connect(conductors["ndiff"], conductors["Cont"])
    l2n.connect(conductors["poly"], conductors["Cont"])
    l2n.connect(conductors["Cont"], conductors["Metal1"])
    for (metal, _), (via, _), (upper, _) in zip(METALS, VIAS, METALS[1:]):
        l2n.connect(conductors[metal], conductors[via])
        l2n.connect(conductors[via], conductors[upper])
    l2n.extract_netlist()

    nets = {}

    def net_at(layer, point):
        net = l2n.probe_net(conductors[layer], point)
        if net is None:
            return None
        nets[net.cluster_id] = net
        return net.cluster_id

    source_nets = [net_at(metal, point) for metal, point in sources]
    if None in source_nets:
        metal, point = sources[source_nets.index(None)]
        raise GeometryError(f"{gds}: label {source_label!r} at {um(point)} is not on a drawn {metal} shape")
    if len(set(source_nets)) > 1:
        raise GeometryError(f"{gds}: the labels {source_label!r} sit on {len(set(source_nets))} separate nets")
    source_net = source_nets[0]
    ported = {net_at(metal, point) for metal, _, point in labels} - {None}

    # probe just past each side of each finger
    step = round(PROBE_UM / dbu)
    fingers = []
    for polygon in channels.each():
        box = polygon.bbox()
        centre = box.center()
        if not polygon.is_box():
            raise GeometryError(f"{gds}: gate finger at {um(centre)} is not a rectangle")
        sides = {"left": db.Point(box.left - step, centre.y), "right": db.Point(box.right + step, centre.y),
                 "bottom": db.Point(centre.x, box.bottom - step), "top": db.Point(centre.x, box.top + step)}
        diffusion = {side: net_at("ndiff", point) for side, point in sides.items()}
        if source_net not in diffusion.values():
            continue
        across = diffusion["left"] is not None or diffusion["right"] is not None
        along = diffusion["bottom"] is not None or diffusion["top"] is not None
        if across and along:
            raise GeometryError(f"{gds}: gate finger at {um(centre)} has diffusion on three or four sides")
        ends = ("bottom", "top") if across else ("left", "right")
        width, length = (box.height(), box.width()) if across else (box.width(), box.height())
        end_nets = tuple(net_at("poly", sides[end]) for end in ends)
        fingers.append((centre, width, length, end_nets, tuple(sides[end] for end in ends)))
    if not fingers:
        raise GeometryError(f"{gds}: no NMOS gate finger of cell {cell} has its diffusion on {source_label!r}")

    # gate net: the contacted net that most ends reach, a labelled one on a tie
    contacted = {net: not l2n.shapes_of_net(nets[net], conductors["Cont"], True).is_empty()
                 for *_, end_nets, _ in fingers for net in end_nets if net is not None}
    reach = {}
    for *_, end_nets, _ in fingers:
        for net in end_nets:
            if contacted.get(net):
                reach[net] = reach.get(net, 0) + 1
    if not reach:
        raise GeometryError(f"{gds}: no finger on {source_label!r} has a contacted gate end; "
                            f"M1 is contacted at neither end")
    most = max(reach.values())
    leaders = [net for net, count in reach.items() if count == most]
    if len(leaders) > 1:
        leaders = [net for net in leaders if net in ported] or leaders
    if len(leaders) > 1:
        raise GeometryError(f"{gds}: M1's finger ends reach {len(leaders)} separate contacted nets, {most} ends each, "
                            f"and no port label tells which is the gate")
    gate = leaders[0]

    # M1's fingers, and dummies on the source whose gate is elsewhere
    ends, one_end_at, dummies, sizes, gate_probes = [], [], 0, set(), []
    for centre, width, length, end_nets, probes in fingers:
        on_gate = sum(net == gate for net in end_nets)
        if on_gate == 0:
            if any(contacted.get(net) for net in end_nets):
                dummies += 1
                continue
            raise GeometryError(f"{gds}: M1 finger at {um(centre)} is contacted at neither end")
        ends.append(on_gate)
        sizes.add((width, length))
        gate_probes += [probe for net, probe in zip(end_nets, probes) if net == gate]
        if on_gate == 1:
            one_end_at.append(um(centre))
    if len(sizes) > 1:
        listed = ", ".join(f"W {w * dbu:g} um L {l * dbu:g} um" for w, l in sorted(sizes))
        raise GeometryError(f"{gds}: M1's fingers differ in W or L ({listed})")
    width, length = sizes.pop()

    # contacts from M1's gate-end poly to the gate's Metal1
    end_poly = conductors["poly"].interacting(db.Region([db.Box(p, p).enlarged(1, 1) for p in gate_probes]))
    gate_metal1 = l2n.shapes_of_net(nets[gate], conductors["Metal1"], True)
    contacts = l2n.shapes_of_net(nets[gate], conductors["Cont"], True).interacting(end_poly).interacting(gate_metal1)
    return Drawn(str(gds), cell, width * dbu, length * dbu, tuple(ends), contacts.count(), dummies=dummies,
                 one_end_at=tuple(one_end_at))


def spice_number(text):
    """A SPICE value such as 192u, 0.13e-6 or 4meg, in SI units."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise GeometryError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def instance_geometry(netlist_text, instance, contacted_ends):
    """Read w, l and ng of one MOS instance from a SPICE netlist."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    lines = [line for line in joined.split("\n") if [word.lower() for word in line.split()[:1]] == [instance.lower()]]
    if not lines:
        raise GeometryError(f"no instance {instance} in the netlist")
    if len(lines) > 1:
        raise GeometryError(f"instance {instance} appears {len(lines)} times")
    values = dict(word.lower().split("=", 1) for word in lines[0].split("$")[0].split(";")[0].split() if "=" in word)
    missing = [key for key in ("w", "l", "ng") if key not in values]
    if missing:
        raise GeometryError(f"instance {instance} gives no {', '.join(missing)}")
    width, length, fingers = (spice_number(values[key]) for key in ("w", "l", "ng"))
    if fingers != int(fingers):
        raise GeometryError(f"instance {instance} has ng={values['ng']}, not a whole number")
    if not fingers >= 1:
        raise GeometryError(f"instance {instance} has ng={values['ng']}")
    return Geometry(int(fingers), width / fingers * 1e6, length * 1e6, contacted_ends)


def _parameters(poly, contact):
    return (f".param rg_m1_poly={poly:.6g}\n"
            f".param rg_m1_contact={contact:.6g}\n"
            f".param rg_m1={poly + contact:.6g}\n")


def _terms(sheet_ohm):
    return (f"* Poly: {sheet_ohm:g} ohm/sq salicided gate poly (process specification, section \"Rsil\"), "
            f"r_sq W_f/(12 n L) from both ends, four times that from one, fingers in parallel\n"
            f"* Contacts: {CONTACT_OHM:g} ohm each on n+ gate poly (process specification, section on contact "
            f"resistances), all in parallel\n")


def spice_text(geometry, contacts, source, command):
    """Parameters from the planned geometry, labelled estimate."""
    poly, contact = effective_resistance(geometry), contact_resistance(contacts)
    return (f"* Gate resistance of M1, estimate from the planned geometry ({source}): {geometry.fingers} fingers of "
            f"{geometry.finger_width_um:g} um, L {geometry.length_um:g} um, contacted at {geometry.contacted_ends} "
            f"end{'s' * (geometry.contacted_ends > 1)}, {contacts} gate contacts planned\n"
            + _terms(geometry.sheet_ohm) +
            f"* Generated by: {command}\n" + _parameters(poly, contact))


def drawn_spice_text(drawn, command):
    """Parameters measured on the drawing."""
    return (f"* Gate resistance of M1, measured on the drawn layout {drawn.gds}, cell {drawn.cell}: {drawn.fingers} "
            f"fingers, W_f {drawn.finger_width_um:g} um, L {drawn.length_um:g} um, contacted at both ends "
            f"{drawn.both_ends}, at one end {drawn.one_end}, {drawn.contacts} gate contacts\n"
            + _terms(drawn.sheet_ohm) +
            f"* Generated by: {command}\n" + _parameters(drawn.poly_ohm(), drawn.contact_ohm()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m saclna.rgate", description=__doc__)
    parser.add_argument("--gds", default=DRAWN_GDS, help=f"drawn layout holding M1 (default {DRAWN_GDS})")
    parser.add_argument("--cell", default=DRAWN_CELL)
    parser.add_argument("--source-label", default=SOURCE_LABEL, help="port label on M1's source, and only on it")
    parser.add_argument("--netlist", help="estimate from the planned geometry in this SPICE netlist instead")
    parser.add_argument("--instance", default="XM1")
    parser.add_argument("--ends", type=int, default=2, help="estimate: gate ends contacted, 2 or 1")
    parser.add_argument("--contacts-per-end", type=int, default=1, help="estimate: gate contacts on each finger end")
    parser.add_argument("--require-both-ends", action="store_true",
                        help="fail unless every finger of M1 is contacted at both ends")
    parser.add_argument("--output", help="SPICE file for the parameters")
    arguments = parser.parse_args(argv)
    command = "python3 -m saclna.rgate " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        if arguments.netlist:
            path = Path(arguments.netlist)
            if not path.is_file():
                raise GeometryError(f"{path}: no such netlist")
            geometry = instance_geometry(path.read_text(), arguments.instance, arguments.ends)
            contacts = geometry.fingers * geometry.contacted_ends * arguments.contacts_per_end
            text = spice_text(geometry, contacts, f"{path} {arguments.instance}", command)
            poly, contact = effective_resistance(geometry), contact_resistance(contacts)
            one_end = geometry.fingers if geometry.contacted_ends == 1 else 0
            print(f"M1 estimate: {geometry.fingers} fingers of {geometry.finger_width_um:g} um, "
                  f"L {geometry.length_um:g} um, contacted at {geometry.contacted_ends} ends")
        else:
            drawn = read_drawn(arguments.gds, arguments.cell, arguments.source_label)
            text = drawn_spice_text(drawn, command)
            poly, contact = drawn.poly_ohm(), drawn.contact_ohm()
            one_end = drawn.one_end
            print(f"M1 on {drawn.gds}, cell {drawn.cell}: {drawn.fingers} fingers, W_f {drawn.finger_width_um:g} um, "
                  f"L {drawn.length_um:g} um, contacted at both ends {drawn.both_ends}, at one end {drawn.one_end}"
                  + (f"; {drawn.dummies} dummy fingers on the source not counted" if drawn.dummies else ""))
    except GeometryError as error:
        print(f"rgate: {error}", file=sys.stderr)
        return 1
    print(f"R_eff poly    = {poly:.4g} ohm")
    print(f"R_eff contact = {contact:.4g} ohm")
    print(f"rg_m1         = {poly + contact:.4g} ohm" + (" (estimate)" if arguments.netlist else ""))
    if arguments.require_both_ends and one_end:
        where = "" if arguments.netlist else f", first at {drawn.one_end_at[0]}"
        print(f"rgate: M1 is contacted at one end on {one_end} fingers{where}; both gate ends must be strapped",
              file=sys.stderr)
        return 1
    if arguments.output:
        Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.output).write_text(text)
        print(f"-> {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
