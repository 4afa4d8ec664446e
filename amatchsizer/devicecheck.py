"""Second simulations of the device tables: one device at one bias, run afresh."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .files import read_toml
from .kit import check_kit, device_info
from .tables import CORNER_LIBRARY

# agreement asked of each figure, as a fraction of the direct value. Points on the
# tables' L, VDS and VSB grid are held to the first set; points between grid values in
# every axis but VGS to the second.
LIMIT_SETS = {
    "grid": {
        "gm_id": 0.02,
        "gm_gds": 0.02,
        "cgg_w": 0.02,
        "cgd_w": 0.02,
        "ft": 0.05,
        "ft_cgg": 0.01,
    },
    "off_grid": {
        "id_w": 0.05,
        "gm_id": 0.03,
        "gm_gds": 0.10,
        "cgg_w": 0.03,
    },
}
PMOS_RAIL = 3.3
CAP_FREQUENCY = 1e6


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class BiasPoint:
    name: str
    device: str
    corner: str
    temp: float
    l_um: float
    vgs: float
    vds: float
    vsb: float
    figures: tuple
    limits: str = "grid"
    misses: tuple = ()
    reason: str = ""

    @property
    def limit(self):
        return LIMIT_SETS[self.limits]


def load_cases(path):
    data = read_toml(path, CheckError, "cases")
    check_kit(data.get("kit"))
    limits = data.get("limits", "grid")
    if not isinstance(limits, str) or limits not in LIMIT_SETS:
        raise CheckError(f"{path}: limits must be one of {', '.join(LIMIT_SETS)}, got {limits!r}")
    allowed = LIMIT_SETS[limits]
    rows = data.get("point")
    if not isinstance(rows, list) or not rows:
        raise CheckError(f"{path}: no [[point]] entries")

    points = []
    for number, row in enumerate(rows, 1):
        where = f"{path} point {number}"
        if not isinstance(row, dict):
            raise CheckError(f"{where}: not a table")
        device_info(row.get("device"))
        figures = row.get("figures")
        if (not isinstance(figures, list) or not figures
                or not all(isinstance(f, str) and (f in allowed) for f in figures)):
            raise CheckError(f"{where}: figures must be taken from {', '.join(allowed)}, got {figures!r}")
        numbers = {}
        for key in ("temp", "l_um", "vgs", "vds", "vsb"):
            value = row.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CheckError(f"{where}: {key} must be a number, got {value!r}")
            numbers[key] = float(value)
        name, corner = row.get("name"), row.get("corner")
        if not isinstance(name, str) or not isinstance(corner, str):
            raise CheckError(f"{where}: name and corner must be text")
        misses = row.get("misses", [])
        reason = row.get("reason", "")
        if not isinstance(misses, list) or not set(misses) <= set(figures):
            raise CheckError(f"{where}: misses must name figures of the point, got {misses!r}")
        if misses and (not isinstance(reason, str) or len(reason.split()) < 3):
            raise CheckError(f"{where}: a listed miss needs a reason of three words or more")
        points.append(BiasPoint(name=name, device=row["device"], corner=corner,
                                figures=tuple(figures), limits=limits, misses=tuple(misses),
                                reason=reason, **numbers))
    return points


# ---------------------------------------------------------------- decks

# These decks are built apart from the generator's. A PMOS hangs from a rail rather
# than from ground, and capacitances come from AC currents, never from PSP's
# operating point, so neither is taken on trust.

def _terminals(point):
    """Node voltages of drain, gate, source and bulk for the point's bias."""
    if device_info(point.device).polarity == "n":
        return point.vds, point.vgs, 0.0, -point.vsb
    return (PMOS_RAIL - point.vds, PMOS_RAIL - point.vgs, PMOS_RAIL, PMOS_RAIL + point.vsb)


def _header(point, title):
    library = spice.models_dir() / CORNER_LIBRARY
    return [
        f"* {title} {point.name}: written by amatchsizer.devicecheck",
        f".lib {library} mos_{point.corner}",
        f".temp {point.temp:g}",
    ]


def op_deck(point, w_um, ng):
    drain, gate, source, bulk = _terminals(point)
    device = point.device
    lines = _header(point, "operating point")
    lines += [
        f"vd d 0 {drain:.6g}",
        f"vg g 0 {gate:.6g}",
        f"vs s 0 {source:.6g}",
        f"vb b 0 {bulk:.6g}",
        f"xm d g s b {device} w={w_um:g}u l={point.l_um:g}u ng={ng}",
        f".save i(vd) @n.xm.n{device}[gm] @n.xm.n{device}[gds]",
        ".op",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ac_deck(point, w_um, ng):
    """Copy a: AC on the gate, drain held at AC ground. Copy b: AC on the drain."""
    drain, gate, source, bulk = _terminals(point)
    device = point.device
    size = f"w={w_um:g}u l={point.l_um:g}u ng={ng}"
    lines = _header(point, "gate current")
    lines += [
        f"vs s 0 {source:.6g}",
        f"vb b 0 {bulk:.6g}",
        f"vga ga 0 {gate:.6g} ac 1",
        f"vda da 0 {drain:.6g}",
        f"xa da ga s b {device} {size}",
        f"vgb gb 0 {gate:.6g}",
        f"vdb db 0 {drain:.6g} ac 1",
        f"xb db gb s b {device} {size}",
        ".save frequency i(vga) i(vda) i(vgb)",
        f".ac dec 50 {CAP_FREQUENCY:g} 1e12",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- measurements

def capacitance(frequency, current, sense):
    """Capacitance from the imaginary part of an AC current at one frequency.

    sense is -1 for a source that drives the node (Cgg from the gate source's own
    current) and +1 for a current coupled in from another terminal (Cgd).
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise CheckError(f"frequency must be positive, got {frequency!r}")
    if not np.isfinite(current):
        raise CheckError(f"the AC current is not finite: {current!r}")
    value = sense * np.imag(current) / (2 * math.pi * frequency)
    if value <= 0:
        raise CheckError(f"capacitance from the AC current is not positive: {value:g} F")
    return float(value)


def unity_crossing(frequency, gain):
    """First frequency at which |gain| falls through 1, interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != magnitude.shape:
        raise CheckError("frequency and gain must be two lists of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise CheckError("frequency or gain is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CheckError("frequency must be positive and rising")
    if magnitude[0] <= 1:
        raise CheckError(f"the current gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above 1")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise CheckError(f"the current gain stays above 1 up to {frequency[-1]:g} Hz")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0)))


def relative_error(table, direct):
    if not (math.isfinite(table) and math.isfinite(direct)) or direct == 0:
        raise CheckError(f"cannot compare {table!r} with {direct!r}")
    return abs(table - direct) / abs(direct)


def direct(point, w_um, ng, folder):
    """Figures of one device at one bias from its own ngspice runs."""
    folder = Path(folder)
    raw = spice.run(op_deck(point, w_um, ng), folder / point.name, "op")
    current = abs(float(np.real(raw["i(vd)"][0])))
    gm = float(np.real(raw[f"@n.xm.n{point.device}[gm]"][0]))
    gds = float(np.real(raw[f"@n.xm.n{point.device}[gds]"][0]))
    if current <= 0 or gds <= 0:
        raise CheckError(f"{point.name}: ID or gds is not positive in the direct run")

    raw = spice.run(ac_deck(point, w_um, ng), folder / point.name, "ac")
    frequency = np.real(raw["frequency"])
    if frequency.size < 2 or not math.isclose(frequency[0], CAP_FREQUENCY, rel_tol=1e-6):
        raise CheckError(f"{point.name}: the AC sweep does not start at {CAP_FREQUENCY:g} Hz")
    gate_current = raw["i(vga)"]
    figures = {
        "id_w": current / w_um,
        "gm_id": gm / current,
        "gm_gds": gm / gds,
        "cgg_w": capacitance(frequency[0], gate_current[0], -1) / w_um,
        "cgd_w": capacitance(frequency[0], raw["i(vgb)"][0], +1) / w_um,
    }
    # a device in weak inversion can have ft below the sweep, so ft is found only where asked
    if "ft" in point.figures:
        figures["ft"] = unity_crossing(frequency, raw["i(vda)"] / gate_current)
    return figures


@dataclass(frozen=True)
class Comparison:
    point: str
    figure: str
    table: float
    direct: float
    error: float
    limit: float
    listed: bool = False

    @property
    def agrees(self):
        return self.error <= self.limit

    @property
    def passed(self):
        """A listed miss passes while it still misses, so the list cannot go stale."""
        return self.agrees != self.listed

    @property
    def verdict(self):
        if self.listed:
            return "listed miss" if not self.agrees else "FAIL (agrees, but is listed as a miss)"
        return "pass" if self.agrees else "FAIL"


def compare(point, row, measured):
    """Table row against the direct figures for what the point names."""
    results = []
    for figure in point.figures:
        if figure == "ft_cgg":
            table = row["ft_cgg"]
            reference = row["gm_id"] * row["id_w"] / (2 * math.pi * row["cgg_w"])
        else:
            table, reference = row[figure], measured[figure]
        results.append(Comparison(point.name, figure, table, reference,
                                  relative_error(table, reference), point.limit[figure],
                                  figure in point.misses))
    return results


def run(cases, tables, folder):
    """Every case against the tables, at the tables' own device width and fingers."""
    results = []
    for point in cases:
        table = tables.device(point.device)
        row = table.point(point.corner, point.temp, point.l_um, point.vds, point.vsb, vgs=point.vgs)
        results += compare(point, row, direct(point, table.w_um, table.ng, folder))
    return results


def report(results):
    lines = [f"{'point':<24} {'figure':<8} {'table':>12} {'direct':>12} {'error':>8} {'limit':>6}  result"]
    for r in results:
        lines.append(f"{r.point:<24} {r.figure:<8} {r.table:>12.5g} {r.direct:>12.5g} "
                     f"{100 * r.error:>7.2f}% {100 * r.limit:>5.1f}%  {r.verdict}")
    failed = sum(not r.passed for r in results)
    listed = sum(r.listed and r.passed for r in results)
    lines.append(f"tables-check: {len(results) - failed - listed} of {len(results)} figures agree, "
                 f"{listed} listed misses, {failed} failed")
    return "\n".join(lines)


# ---------------------------------------------------------------- sized devices

# agreement asked of a sized device at its own W, L and fingers; Cgg/W is printed beside
SIZED_LIMITS = {"id_w": 0.10, "gm_id": 0.10}
SIZED_FIGURES = ("id_w", "gm_id", "cgg_w")


@dataclass(frozen=True)
class SizedDevice:
    point: BiasPoint
    w_um: float
    ng: int


def sized_devices(regulator, corner, temp):
    """Every MOS device with an operating point at the typical supply, zero load, and the
    pass device again at full load, each at one unit's W and fingers."""
    typical = regulator["typical"]
    rows = [(name, row) for name, row in typical["devices"].items()]
    full = [r for r in regulator["limits"] if r["corner"] == corner and r["temp"] == temp
            and r["vin"] == typical["vin_v"]]
    if not full:
        raise CheckError(f"the sizing has no full-load point at {corner}, {temp:g} C and {typical['vin_v']:g} V")
    rows.append(("MP@10mA", full[0]["devices"]["full"]["MP"]))

    found = []
    for name, row in rows:
        size = regulator["devices"].get(name.split("@")[0])
        if size is None:
            raise CheckError(f"the sizing has an operating point for {name} but no size")
        for key in ("vgs_v", "vds_v", "vsb_v"):
            if not isinstance(row.get(key), (int, float)) or not math.isfinite(row[key]):
                raise CheckError(f"{name}: the sizing gives no {key}")
        units = int(size["instances"])
        point = BiasPoint(name=name, device=size["device"], corner=corner, temp=float(temp),
                          l_um=float(size["l_um"]), vgs=float(row["vgs_v"]), vds=float(row["vds_v"]),
                          vsb=float(row["vsb_v"]), figures=SIZED_FIGURES)
        found.append(SizedDevice(point, float(size["w_um"]) / units, int(size.get("ng", 1))))
    return found


def check_sized(devices, tables, folder, listed=()):
    """Table figures at each device's bias against a direct run of the device as drawn.

    listed names (device, figure) misses that the design file accepts; such a pair must
    still miss.
    """
    results = []
    for sized in devices:
        point = sized.point
        row = tables.point(point.device, point.corner, point.temp, point.l_um, point.vds, point.vsb,
                           vgs=point.vgs)
        measured = direct(point, sized.w_um, sized.ng, folder)
        for figure in SIZED_FIGURES:
            error = relative_error(row[figure], measured[figure])
            limit = SIZED_LIMITS.get(figure, math.inf)
            results.append(Comparison(point.name, figure, row[figure], measured[figure], error, limit,
                                      (point.name, figure) in listed))
    return results


def sized_report(devices, results, listed=()):
    """listed holds (device, figure, error in percent) as the design file gives them."""
    size = {d.point.name: d for d in devices}
    given = {(name, figure): error for name, figure, error in listed}
    lines = ["| Device | W (um) | ng | L (um) | VGS (V) | VDS (V) | VSB (V) | Figure | Table | Direct | "
             "Error | Limit | Result |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        d = size[r.point]
        limit = "printed" if math.isinf(r.limit) else f"{100 * r.limit:.0f} %"
        verdict = "" if math.isinf(r.limit) else r.verdict
        if (r.point, r.figure) in given:
            verdict += f" (listed at {given[(r.point, r.figure)]:g} %)"
        lines.append(f"| {r.point} | {d.w_um:g} | {d.ng} | {d.point.l_um:g} | {d.point.vgs:.4f} | "
                     f"{d.point.vds:.3f} | {round(d.point.vsb, 6) + 0.0:.3f} | {r.figure} | {r.table:.4g} | {r.direct:.4g} | "
                     f"{100 * r.error:.1f} % | {limit} | {verdict} |")
    failed = sum(not r.passed for r in results)
    lines += ["", f"{len(devices)} devices, {failed} failed"]
    return "\n".join(lines) + "\n"
