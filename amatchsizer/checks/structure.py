"""Structure of matched arrays, read from the GDS that Magic writes.

A dummy is a unit whose gate, source and drain contacts all land on one Metal1
shape. Every row of the array must begin and end with one.
"""

from dataclasses import dataclass, field
from pathlib import Path

from ..kit import device_info

# SG13G2 GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)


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


def read_flat(gds, cell_name):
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

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index)).merged()

    return layout.dbu, {layer: region(layer) for layer in (ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL)}


def _units(layers, polarity):
    """Gate regions of the units, each with its own Activ and poly."""
    gates = layers[ACTIV] & layers[GATPOLY]
    if polarity == "p":
        gates = gates.inside(layers[NWELL]) & layers[PSD]
    else:
        gates = gates - layers[PSD]
    return [polygon for polygon in gates.each_merged()]


def is_dummy(gate, layers):
    """True when one Metal1 shape touches the source, drain and gate contacts."""
    import klayout.db as kdb

    gate_region = kdb.Region(gate)
    active = layers[ACTIV].interacting(gate_region)
    terminals = [kdb.Region(piece) for piece in (active - layers[GATPOLY]).each()]
    if len(terminals) != 2:
        return False
    poly = layers[GATPOLY].interacting(gate_region)
    gate_contacts = layers[CONT].inside(poly - layers[ACTIV])
    contact_sets = [layers[CONT].inside(terminal) for terminal in terminals] + [gate_contacts]
    if any(contacts.is_empty() for contacts in contact_sets):
        return False
    for metal in layers[METAL1].each():
        metal_region = kdb.Region(metal)
        if all(not (contacts & metal_region).is_empty() for contacts in contact_sets):
            return True
    return False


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
    dbu, layers = read_flat(gds, array.cell)
    polarity = device_info(array.device).polarity
    gates = _units(layers, polarity)
    if not gates:
        report.faults.append("no unit devices found")
        return report
    tolerance = min(g.bbox().height() for g in gates) / 2
    rows = rows_of(gates, tolerance)
    if len(rows) != array.rows:
        report.faults.append(f"{len(rows)} rows of units found, the design has {array.rows}")
    for index, row in enumerate(rows):
        marks = ["D" if is_dummy(g, layers) else "u" for g in row]
        y = row[0].bbox().center().y * dbu
        report.lines.append(f"row {index} at y = {y:.2f} um: {''.join(marks)}")
        if len(row) < 3:
            report.faults.append(f"row {index} has only {len(row)} units")
            continue
        for end, mark in (("left", marks[0]), ("right", marks[-1])):
            if mark != "D":
                report.faults.append(f"row {index} lacks its {end} end dummy")
    return report


def check_pair(gds, array):
    return check_array(gds, array)
