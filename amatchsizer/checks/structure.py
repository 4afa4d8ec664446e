"""Structure of matched arrays, read from the GDS that Magic writes."""

from dataclasses import dataclass, field
from pathlib import Path

from ..kit import device_info
from ..layout import DEVICE_PORTS

# SG13G2 GDS layers
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_label": (30, 25),
    "psd": (14, 0),
    "nwell": (31, 0),
}
CENTROID_TOLERANCE_UM = 0.01
CONDUCTORS = ["sd", "gatpoly", "metal1", "metal2", "metal3"]
STACK = [("sd", "cont"), ("gatpoly", "cont"), ("cont", "metal1"), ("metal1", "via1"),
         ("via1", "metal2"), ("metal2", "via2"), ("via2", "metal3")]


class StructureError(RuntimeError):
    pass


@dataclass
class Report:
    cell: str
    lines: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults and bool(self.lines)

    def text(self):
        verdict = "PASS" if self.passed else "FAIL"
        body = self.lines + [f"fault: {fault}" for fault in self.faults]
        return "\n".join([f"structure {self.cell}: {verdict}"] + [f"  {line}" for line in body])


def read(gds, cell_name):
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise StructureError(f"{gds}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise StructureError(f"{gds}: cannot read as GDS ({error})") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise StructureError(f"{gds}: has no cell {cell_name}")
    return layout, cell


class Nets:
    """Connectivity from diffusion and poly up to Metal3."""

    def __init__(self, layout, cell):
        import klayout.db as kdb

        self.flat = {}
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        self.deep = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                index = layout.layer(number, datatype)
            if name.endswith("_label"):
                self.deep[name] = self.l2n.make_text_layer(index, name)
                continue
            self.deep[name] = self.l2n.make_layer(index, name)
            self.flat[name] = kdb.Region(cell.begin_shapes_rec(index)).merged()
        self.deep["sd"] = self.deep["activ"] - self.deep["gatpoly"]
        self.l2n.register(self.deep["sd"], "sd")
        self.flat["sd"] = self.flat["activ"] - self.flat["gatpoly"]
        for name in CONDUCTORS:
            self.l2n.connect(self.deep[name])
        for lower, upper in STACK:
            self.l2n.connect(self.deep[lower], self.deep[upper])
        self.l2n.connect(self.deep["metal3"], self.deep["metal3_label"])
        self.l2n.extract_netlist()

    def probe(self, layer, polygon):
        for piece in polygon.decompose_trapezoids():
            return self.l2n.probe_net(self.deep[layer], piece.bbox().center())
        return None

    def at(self, layer, polygon):
        """Net under a point inside the polygon, or None where nothing is connected."""
        net = self.probe(layer, polygon)
        return None if net is None else (net.circuit().name, net.cluster_id)

    def name(self, layer, polygon):
        """Port label of the net under the polygon, or None."""
        net = self.probe(layer, polygon)
        return None if net is None or not net.name else net.name


def unit_gates(nets, polarity):
    gates = nets.flat["activ"] & nets.flat["gatpoly"]
    if polarity == "p":
        gates = gates.inside(nets.flat["nwell"]) & nets.flat["psd"]
    else:
        gates = gates - nets.flat["psd"]
    return list(gates.each_merged())


def tie_nets(nets):
    """Nets of the diffusion that carries no gate: the well and substrate ties."""
    ties = nets.flat["activ"].not_interacting(nets.flat["gatpoly"])
    found = {nets.at("sd", polygon) for polygon in ties.each()}
    found.discard(None)
    return found


def unit_mark(gate, nets, ties):
    """Role of one unit, read from the nets of its gate, source and drain.

    D is a dummy, with all three on the array's well or substrate tie, and s is a
    unit shorted on any other net. A and B are working units of the first and
    second device, told apart by the port labels of their gate and drain nets.
    u is a unit wired to neither.
    """
    import klayout.db as kdb

    active = nets.flat["activ"].interacting(kdb.Region(gate))
    terminals = list((active - nets.flat["gatpoly"]).each())
    if len(terminals) != 2:
        return "u"
    found = {nets.at("sd", terminal) for terminal in terminals} | {nets.at("gatpoly", gate)}
    if len(found) == 1 and None not in found:
        return "D" if found <= ties else "s"
    gate_name = nets.name("gatpoly", gate)
    terminal_names = {nets.name("sd", terminal) for terminal in terminals}
    for mark, (gate_net, drain_net) in zip("AB", DEVICE_PORTS):
        if gate_name == gate_net and terminal_names == {"s", drain_net}:
            return mark
    return "u"


def centroid_faults(marked, array, dbu):
    """marked holds (mark, gate) for every unit of the array."""
    faults = []
    centres = {}
    for mark, name in zip("AB", array.names):
        places = [gate.bbox().center() for m, gate in marked if m == mark]
        if len(places) != array.units:
            faults.append(f"{name} has {len(places)} units, the design has {array.units}")
        if places:
            centres[name] = (sum(p.x for p in places) * dbu / len(places),
                             sum(p.y for p in places) * dbu / len(places))
    if len(centres) == 2:
        (ax, ay), (bx, by) = centres.values()
        if max(abs(ax - bx), abs(ay - by)) > CENTROID_TOLERANCE_UM:
            faults.append(f"centroids of {array.names[0]} and {array.names[1]} differ by "
                          f"({ax - bx:.3f}, {ay - by:.3f}) um")
    return faults


def rows_of(gates, tolerance):
    """Gates grouped into rows by the height of their centres, bottom row first."""
    ordered = sorted(gates, key=lambda g: (g.bbox().center().y, g.bbox().center().x))
    rows = []
    for gate in ordered:
        y = gate.bbox().center().y
        if rows and abs(rows[-1][0].bbox().center().y - y) <= tolerance:
            rows[-1].append(gate)
        else:
            rows.append([gate])
    return [sorted(row, key=lambda g: g.bbox().center().x) for row in rows]


def check_array(gds, array):
    report = Report(array.cell)
    layout, cell = read(gds, array.cell)
    nets = Nets(layout, cell)
    gates = unit_gates(nets, device_info(array.device).polarity)
    if not gates:
        report.faults.append("no unit devices found")
        return report
    ties = tie_nets(nets)
    if not ties:
        report.faults.append("no well or substrate tie found")
    tolerance = min(g.bbox().height() for g in gates) / 2
    rows = rows_of(gates, tolerance)
    if len(rows) != array.rows:
        report.faults.append(f"{len(rows)} rows of units found, the design has {array.rows}")
    marked = []
    for index, row in enumerate(rows):
        marks = [unit_mark(gate, nets, ties) for gate in row]
        marked.extend(zip(marks, row))
        y = row[0].bbox().center().y * layout.dbu
        report.lines.append(f"row {index} at y = {y:.2f} um: {''.join(marks)}")
        if "u" in marks:
            report.faults.append(f"row {index} has units wired to neither device")
        if len(row) < 3:
            report.faults.append(f"row {index} has only {len(row)} units")
            continue
        for end, mark in (("left", marks[0]), ("right", marks[-1])):
            if mark == "s":
                report.faults.append(f"row {index} lacks its {end} end dummy "
                                     "(the end unit is shorted off the tie net)")
            elif mark != "D":
                report.faults.append(f"row {index} lacks its {end} end dummy")
    report.faults.extend(centroid_faults(marked, array, layout.dbu))
    return report

