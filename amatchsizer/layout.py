"""Magic Tcl for matched device arrays drawn with the kit's device generators."""

from dataclasses import dataclass
from pathlib import Path

from . import magic
from .kit import device_info
from .pattern import DUMMY, common_centroid, with_end_dummies

GRID = 0.005
PORTS = ["s", "da", "db", "ga", "gb"]
# gate and drain ports of the first and second device
DEVICE_PORTS = [("ga", "da"), ("gb", "db")]

# routing widths and gaps (um)
TRACK = 0.30
VIA = 0.20
PAD = 0.30
TRACK_GAP = 0.30
COLUMN_PITCH = 0.80
RING_GAP = 0.60
WELL_MARGIN = 0.90
RING_WIDTH = 0.44
PROBE_ASIDE = 100.0

# tie ring of each polarity as (contact, diffusion): an ntap in the array's own
# n-well, or a ptap to the substrate. Both are the hv kind, because a thin-oxide
# tap beside hv devices breaks TGO.b.
TIES = {"p": ("hvnsc", "hvnsd"), "n": ("hvpsc", "hvpsd")}


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2

    def tcl(self):
        return " ".join(f"{snap(v):g}" for v in (self.x0, self.y0, self.x1, self.y1))


def square(x, y, size):
    return Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


@dataclass(frozen=True)
class Unit:
    """One generated unit device as Magic places it from a box at the origin (um)."""

    bbox: Rect
    source: Rect
    drain: Rect
    gate: Rect

    @property
    def width(self):
        return self.bbox.x1 - self.bbox.x0

    @property
    def height(self):
        return self.bbox.y1 - self.bbox.y0

    def moved(self, dx, dy):
        return Unit(*(rect.moved(dx, dy) for rect in (self.bbox, self.source, self.drain, self.gate)))


@dataclass(frozen=True)
class Probe:
    """The unit upright and turned upside down, each generated from the origin."""

    upright: Unit
    flipped: Unit


def generator_call(array, instance):
    return (f"magic::gencell sg13g2::{array.device} {instance} "
            f"w {array.unit_w_um:g} l {array.unit_l_um:g} nf 1 m 1 "
            "topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0")


def probe_unit(array, workdir):
    """Draw the unit upright and upside down and read back where its terminals land."""
    import klayout.db as kdb

    # Magic places a generated cell by its own bounding box, which leaves out layers
    # that only the GDS carries (the NMOS thick-oxide margin), and turns it over about
    # that box. Reading both placements from the GDS avoids guessing either offset.
    # Magic refuses a second copy on the same spot, so the flipped one is drawn aside.
    workdir = Path(workdir)
    gds = workdir / f"{array.cell}_unit.gds"
    magic.run("\n".join([
        f"load {array.cell}_unit -silent",
        "units microns",
        "box values 0 0 0 0",
        generator_call(array, "upright"),
        f"box values {PROBE_ASIDE:g} 0 {PROBE_ASIDE:g} 0",
        generator_call(array, "flipped"),
        "select cell flipped",
        "upsidedown",
        "select clear",
        f"gds write {gds.name}",
    ]), workdir, f"{array.cell}_unit")

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    instances = list(top.each_inst())
    if len(instances) != 2:
        raise LayoutError(f"{gds}: expected two generated devices, found {len(instances)}")
    metal1 = layout.find_layer(8, 0)
    labels = layout.find_layer(8, 25)
    if metal1 is None or labels is None:
        raise LayoutError(f"{gds}: the generated device has no Metal1 or no terminal labels")

    placed = {}
    for instance in instances:
        cell = layout.cell(instance.cell_index)
        to_top = instance.dcplx_trans * kdb.DCplxTrans(layout.dbu)

        def rect(box):
            box = to_top * kdb.DBox(box.left, box.bottom, box.right, box.top)
            return Rect(box.left, box.bottom, box.right, box.top)

        terminals = {}
        for shape in cell.shapes(labels).each():
            if shape.is_text():
                point = kdb.Point(shape.text.x, shape.text.y)
                owners = [s for s in cell.shapes(metal1).each()
                          if not s.is_text() and s.bbox().contains(point)]
                if len(owners) != 1:
                    raise LayoutError(f"{gds}: label {shape.text.string} is not on one Metal1 shape")
                terminals[shape.text.string] = rect(owners[0].bbox())
        missing = {"S", "D", "G"} - set(terminals)
        if missing:
            raise LayoutError(f"{gds}: generated device lacks terminals {sorted(missing)}")
        unit = Unit(rect(cell.bbox()), terminals["S"], terminals["D"], terminals["G"])
        if instance.trans.is_mirror():
            unit = unit.moved(-PROBE_ASIDE, 0)
        placed[instance.trans.is_mirror()] = unit
    if set(placed) != {False, True}:
        raise LayoutError(f"{gds}: expected one upright and one upside-down device")
    return Probe(upright=placed[False], flipped=placed[True])


class Tcl:
    def __init__(self):
        self.lines = []

    def paint(self, layer, rect):
        self.lines.append(f"box values {rect.tcl()}")
        self.lines.append(f"paint {layer}")

    def via(self, layer, x, y, below, above):
        self.paint(below, square(x, y, PAD))
        self.paint(above, square(x, y, PAD))
        self.paint(layer, square(x, y, VIA))

    def text(self, line=""):
        self.lines.append(line)


def _strip_tracks(source, drain):
    """Heights of three tracks across a unit's source and drain strips, lowest first."""
    low = max(source.y0, drain.y0)
    high = min(source.y1, drain.y1)
    step = (high - low) / 3
    # strips lie on the drawing grid, so half a grid step only absorbs rounding
    if high - low < 3 * (TRACK + TRACK_GAP) - GRID / 2:
        raise LayoutError(
            f"unit strips of {high - low:.2f} um leave no room for three tracks; "
            f"the unit width must give at least {3 * (TRACK + TRACK_GAP):.2f} um of strip")
    return [low + (k + 0.5) * step for k in range(3)]


@dataclass
class Row:
    names: list
    base: float
    flipped: bool
    gate_tracks: dict


def _rows(grid, unit):
    """Rows in pairs facing a shared gate channel; an odd last row faces up."""
    channel_pair = 4 * TRACK + 5 * TRACK_GAP
    channel_single = 2 * TRACK + 3 * TRACK_GAP
    rows = []
    y = 0.0
    for index, names in enumerate(grid):
        flipped = index % 2 == 1
        if not flipped:
            near = y + unit.height + TRACK_GAP + TRACK / 2
            far = near + TRACK + TRACK_GAP
            rows.append(Row(names, y, False, {"a": near, "b": far}))
            paired = index + 1 < len(grid)
            y += unit.height + (channel_pair if paired else channel_single)
        else:
            near = y - TRACK_GAP - TRACK / 2
            far = near - TRACK - TRACK_GAP
            rows.append(Row(names, y, True, {"a": near, "b": far}))
            y += unit.height
    return rows, y


def array_tcl(array, probe, grid=None):
    """Tcl body that draws the array, its tie ring (and n-well for PMOS), wiring and ports."""
    polarity = device_info(array.device).polarity
    if grid is None:
        grid = with_end_dummies(common_centroid(
            {array.names[0]: array.units, array.names[1]: array.units}, array.rows))
    columns = len(grid[0])
    if any(len(row) != columns for row in grid):
        raise LayoutError("every row of the array must have the same length")
    second = array.names[1]
    strangers = {name for row in grid for name in row} - {DUMMY, *array.names}
    if strangers:
        raise LayoutError(f"the grid names devices the design lacks: {sorted(strangers)}")

    upright, flipped = probe.upright, probe.flipped
    if (abs(upright.width - flipped.width) > GRID / 2
            or abs(upright.height - flipped.height) > GRID / 2):
        raise LayoutError("the unit turned upside down has another size than upright")

    tcl = Tcl()
    tcl.text(f"load {array.cell} -silent")
    tcl.text("units microns")
    tcl.text("snap user")

    rows, top = _rows(grid, upright)
    right = columns * upright.width
    tracks = {net: [] for net in PORTS}

    # unit devices and their local wiring, each unit's bounding box at its slot
    for row_index, row in enumerate(rows):
        tcl.text(f"# row {row_index}: {' '.join(row.names)}")
        unit = flipped if row.flipped else upright
        y_box = row.base - unit.bbox.y0
        first = unit.moved(0, y_box)
        y_da, y_source, y_db = _strip_tracks(first.source, first.drain)
        tracks["s"].append(y_source)
        tracks["da"].append(y_da)
        tracks["db"].append(y_db)
        tracks["ga"].append(row.gate_tracks["a"])
        tracks["gb"].append(row.gate_tracks["b"])
        for column, name in enumerate(row.names):
            x_box = column * unit.width - unit.bbox.x0
            instance = f"{name.lower()}_{row_index}_{column}"
            tcl.text(f"box values {snap(x_box):g} {snap(y_box):g} {snap(x_box):g} {snap(y_box):g}")
            tcl.text(generator_call(array, instance))
            if row.flipped:
                tcl.text(f"select cell {instance}")
                tcl.text("upsidedown")
                tcl.text("select clear")
            placed = unit.moved(x_box, y_box)
            s, d, g = placed.source, placed.drain, placed.gate
            tcl.via("via1", s.xc, y_source, "metal1", "metal2")
            if name == DUMMY:
                # gate, source and drain tied on Metal1, so the unit is off and LVS drops it
                tcl.paint("metal1", Rect(min(d.x0, s.x0), g.y0, max(d.x1, s.x1), g.y1))
                for strip in (s, d):
                    if row.flipped:
                        tcl.paint("metal1", Rect(strip.x0, g.y0, strip.x1, strip.y0 + 0.2))
                    else:
                        tcl.paint("metal1", Rect(strip.x0, strip.y1 - 0.2, strip.x1, g.y1))
                continue
            tcl.via("via1", d.xc, y_db if name == second else y_da, "metal1", "metal2")
            y_gate = row.gate_tracks["b" if name == second else "a"]
            tcl.paint("metal1", Rect(g.xc - PAD / 2, min(g.y0, y_gate), g.xc + PAD / 2, max(g.y1, y_gate)))
            tcl.via("via1", g.xc, y_gate, "metal1", "metal2")

    # tie ring, inside the array's own n-well for PMOS, on the substrate for NMOS
    ring = Rect(-RING_GAP, -RING_GAP, right + RING_GAP, top + RING_GAP)
    contact, diffusion = TIES[polarity]
    if polarity == "p":
        tcl.text("# n-well tie ring")
        tcl.paint("nwell", Rect(ring.x0 - WELL_MARGIN, ring.y0 - WELL_MARGIN,
                                ring.x1 + WELL_MARGIN, ring.y1 + WELL_MARGIN))
    else:
        tcl.text("# substrate tie ring")
    half = RING_WIDTH / 2
    for side in (Rect(ring.x0 - half, ring.y0 - half, ring.x1 + half, ring.y0 + half),
                 Rect(ring.x0 - half, ring.y1 - half, ring.x1 + half, ring.y1 + half),
                 Rect(ring.x0 - half, ring.y0 - half, ring.x0 + half, ring.y1 + half),
                 Rect(ring.x1 - half, ring.y0 - half, ring.x1 + half, ring.y1 + half)):
        tcl.paint(diffusion, side)
    tcl.text(f"box values {ring.tcl()}")
    tcl.text(f"sg13g2::guard_ring_draw {contact} {diffusion}")

    # horizontal Metal2 tracks out to one vertical Metal3 column per net
    column_x = {net: ring.x1 + WELL_MARGIN + COLUMN_PITCH * (k + 1) for k, net in enumerate(PORTS)}
    tcl.text("# tracks and columns")
    for net in PORTS:
        x = column_x[net]
        for y in tracks[net]:
            tcl.paint("metal2", Rect(0, y - TRACK / 2, x + PAD / 2, y + TRACK / 2))
            tcl.via("via2", x, y, "metal2", "metal3")
            if net == "s":
                tcl.via("via1", ring.x1, y, "metal1", "metal2")
        tcl.paint("metal3", Rect(x - TRACK / 2, min(tracks[net]) - PAD / 2,
                                 x + TRACK / 2, ring.y1 + RING_GAP))

    # ports on plain Metal3, above the last via
    tcl.text("# ports")
    for index, net in enumerate(PORTS, start=1):
        x, y = column_x[net], ring.y1 + RING_GAP - TRACK / 2
        tcl.text(f"box values {snap(x):g} {snap(y):g} {snap(x):g} {snap(y):g}")
        tcl.text(f"label {net} c metal3")
        tcl.text(f"port make {index}")

    tcl.text("select top cell")
    tcl.text(f"gds write {array.cell}.gds")
    return "\n".join(tcl.lines)


def build(array, outdir, grid=None):
    """Draw the array with Magic into outdir and return the GDS path."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / f"{array.cell}.gds"
    # Magic would load a stale view of the same name instead of starting afresh
    for stale in (gds, outdir / f"{array.cell}.mag", outdir / f"{array.cell}_unit.mag"):
        stale.unlink(missing_ok=True)
    probe = probe_unit(array, outdir)
    magic.run(array_tcl(array, probe, grid), outdir, array.cell)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"Magic wrote no GDS for {array.cell}")
    return gds
