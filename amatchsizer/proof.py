"""The small-signal model held against the loop and psrr benches on transistors, and the
sizing's closed forms and load-step estimate against ngspice at one point each (make proof)."""

import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benchrun, loop, stability
from .lookup import Tables

CORNERS = ("typical", "slow_cold", "fast_hot")
LOADS_A = (0.0, 1e-4, 1e-2)
CL_F = (10e-12, 100e-12)

CROSSOVER_RATIO = 1.5
PHASE_MARGIN_DEG = 10.0
GAIN_MARGIN_DB = 6.0
F180_RATIO = 1.5

# the closed forms against the transistors' probe A, at the thesis's worst case
CLOSED_FORM_POINT = ("typical", 0.0, 100e-12)
CLOSED_FORM_RATIO = 1.4
# the lowest frequency must lie a decade below the dominant pole
FLAT_DEG = 6.0

# the load-step estimate against the bench, where the sizing holds it
STEP_CL_F = (10e-12, 50e-12, 100e-12)
STEP_RATIO = 1.4

# the model's supply rejection against the psrr bench, at the psrr row's lighter load
PSRR_CORNER = "typical"
PSRR_LOAD_A = 1e-4
PSRR_CL_F = 50e-12
PSRR_HZ = 1e5
PSRR_DB = 3.0

PROBE_LABELS = {"A": "VOUT-VSENSE", "B": "N2-PG"}


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    load_a: float
    cl_f: float

    @property
    def label(self):
        return f"{self.corner} {self.vdd:g} V {_load(self.load_a)} {self.cl_f * 1e12:g} pF"

    @property
    def folder(self):
        return f"{self.corner}_{self.load_a:g}A_{self.cl_f * 1e12:g}pF"


def _load(load_a):
    return f"{load_a * 1e3:g} mA"


@dataclass(frozen=True)
class Pair:
    """One figure of one probe at one point, predicted and measured."""

    point: Point
    probe: str
    figure: str
    model: float
    measured: float
    error: str
    passed: bool

    @property
    def text(self):
        return (f"{self.point.label}, {PROBE_LABELS[self.probe]} {self.figure}: model {_value(self.model)}, "
                f"ngspice {_value(self.measured)} ({self.error})")


def _value(x):
    if math.isnan(x) or math.isinf(x):
        return "none"
    return f"{x:.4g}"


def _ratio(a, b):
    return max(a / b, b / a)


def compare(point, probe, model, measured):
    """The four pairs of one probe: crossover, phase margin, gain margin and the -180 degree
    frequency. Where neither run reaches -180 degrees the pair agrees as none; where only
    one does, it misses."""
    pairs = []
    ratio = _ratio(model.crossover_hz, measured.crossover_hz)
    pairs.append(Pair(point, probe, "crossover", model.crossover_hz, measured.crossover_hz,
                      f"ratio {ratio:.3f}, limit {CROSSOVER_RATIO:g}", ratio <= CROSSOVER_RATIO))
    delta = measured.phase_margin - model.phase_margin
    pairs.append(Pair(point, probe, "phase margin", model.phase_margin, measured.phase_margin,
                      f"{delta:+.2f} deg, limit {PHASE_MARGIN_DEG:g}", abs(delta) <= PHASE_MARGIN_DEG))
    crossed = (math.isfinite(model.f180_hz), math.isfinite(measured.f180_hz))
    if crossed == (False, False):
        pairs.append(Pair(point, probe, "gain margin", math.inf, math.inf, "neither reaches -180 deg", True))
        pairs.append(Pair(point, probe, "-180 deg frequency", math.nan, math.nan, "neither reaches -180 deg", True))
    elif crossed != (True, True):
        side = "the model" if crossed[0] else "ngspice"
        pairs.append(Pair(point, probe, "gain margin", model.gain_margin_db, measured.gain_margin_db,
                          f"only {side} reaches -180 deg", False))
        pairs.append(Pair(point, probe, "-180 deg frequency", model.f180_hz, measured.f180_hz,
                          f"only {side} reaches -180 deg", False))
    else:
        delta = measured.gain_margin_db - model.gain_margin_db
        pairs.append(Pair(point, probe, "gain margin", model.gain_margin_db, measured.gain_margin_db,
                          f"{delta:+.2f} dB, limit {GAIN_MARGIN_DB:g}", abs(delta) <= GAIN_MARGIN_DB))
        ratio = _ratio(model.f180_hz, measured.f180_hz)
        pairs.append(Pair(point, probe, "-180 deg frequency", model.f180_hz, measured.f180_hz,
                          f"ratio {ratio:.3f}, limit {F180_RATIO:g}", ratio <= F180_RATIO))
    return pairs


@dataclass(frozen=True)
class Reading:
    point: Point
    model: dict
    measured: dict
    open_rhp: dict


@dataclass(frozen=True)
class Check:
    """A closed form or an estimate against ngspice at one point, held as a ratio, or as a
    difference where the figure is in dB."""

    name: str
    where: str
    model: float
    measured: float
    unit: str
    limit: float
    difference: bool = False

    @property
    def ratio(self):
        return _ratio(self.model, self.measured)

    @property
    def passed(self):
        if self.difference:
            return abs(self.model - self.measured) <= self.limit
        return self.ratio <= self.limit

    @property
    def error(self):
        if self.difference:
            return f"{self.model - self.measured:+.2f} {self.unit}"
        return f"{self.ratio:.3f}"


@dataclass(frozen=True)
class Outcome:
    readings: tuple
    pairs: tuple
    checks: tuple
    misses: tuple

    @property
    def passed(self):
        return not self.misses


# ---------------------------------------------------------------- model side

def model_gains(reg, corner, point, freq):
    """Both probes' loop gains and each probe's open-loop right-half-plane pole count."""
    devices = reg.point(corner.process, corner.temp, corner.res, point.vdd, point.load_a)["devices"]
    elements = stability.elements(reg, corner.res, corner.temp, point.cl_f)
    g, c = loop.network(devices, elements)
    gains = loop.probes(loop.stack([(g, c)]), freq)
    rhp = {probe: loop.rhp_count(*loop.network(devices, elements, opened=(loop.OPENED[probe],)))
           for probe in loop.PROBES}
    return {probe: gains[probe][0] for probe in loop.PROBES}, rhp, devices, elements


def minus_3db_hz(freq, t):
    """The first frequency where |T| falls 3 dB below its value at the lowest frequency, which
    must lie on the flat part of the loop gain."""
    if abs(math.degrees(np.angle(t[0]))) > FLAT_DEG:
        raise ProofError(f"the loop gain's phase at {freq[0]:g} Hz is {math.degrees(np.angle(t[0])):.1f} deg, "
                         "so the grid does not start below the dominant pole")
    magnitude = np.abs(t)
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2.0))
    if below.size == 0 or below[0] == 0:
        raise ProofError("the loop gain does not fall by 3 dB inside the grid, or starts below it")
    k = below[0]
    target = math.log10(magnitude[0] / math.sqrt(2.0))
    lm = np.log10(magnitude[k - 1:k + 1])
    x = (lm[0] - target) / (lm[0] - lm[1])
    lf = np.log10(freq[k - 1:k + 1])
    return float(10 ** (lf[0] + x * (lf[1] - lf[0])))


def closed_form_checks(devices, elements, freq, measured):
    """DC loop gain, dominant pole and GBW of the closed forms against probe A on transistors."""
    x = loop.lumped(devices, elements)
    forms = loop.closed_forms(x, elements["CM"], elements["CT"])
    label = f"{CLOSED_FORM_POINT[0]}, {_load(CLOSED_FORM_POINT[1])}, {CLOSED_FORM_POINT[2] * 1e12:g} pF"
    two_pi = 2.0 * math.pi
    return (
        Check("DC loop gain beta gm1 gm2 gmp R1 R2 RL", label, 0.5 * forms.adc, float(abs(measured[0])), "",
              CLOSED_FORM_RATIO),
        Check("dominant pole 1/(gm2 gmp R1 R2 RL Cm)", label, forms.dominant / two_pi,
              minus_3db_hz(freq, measured), "Hz", CLOSED_FORM_RATIO),
        Check("crossover beta GBW = beta gm1/Cm", label, forms.crossover / two_pi,
              loop.margins(freq, measured).crossover_hz, "Hz", CLOSED_FORM_RATIO),
    )


def measured_psrr_db(freq, h, at_hz=PSRR_HZ):
    """-20 log10 |h| at at_hz, interpolated in log frequency; the grid must span at_hz and
    every value on it must be finite and non-zero."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.ndim != 1 or freq.shape != h.shape or freq.size < 2:
        raise ProofError(f"the psrr bench's response must be two arrays of one length, got shapes "
                         f"{freq.shape} and {h.shape}")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ProofError("the psrr bench's frequencies must be positive and rising")
    if not freq[0] <= at_hz <= freq[-1]:
        raise ProofError(f"the psrr bench's grid, {freq[0]:g} to {freq[-1]:g} Hz, does not hold {at_hz:g} Hz")
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise ProofError("the psrr bench's VOUT/VIN must be finite and non-zero at every frequency")
    return float(np.interp(math.log10(at_hz), np.log10(freq), loop.psrr_db(h)))


def psrr_check(point, model_h, freq, h):
    """The model's PSRR at PSRR_HZ against the bench's, within PSRR_DB."""
    try:
        model = float(loop.psrr_db(model_h))
    except loop.LoopError as error:
        raise ProofError(f"{point.label}: the model's supply gain: {error}") from None
    return Check(f"PSRR at {PSRR_HZ / 1e3:g} kHz", point.label, model, measured_psrr_db(freq, h), "dB",
                 PSRR_DB, difference=True)


def model_psrr_gain(reg, corner, point):
    devices = reg.point(corner.process, corner.temp, corner.res, point.vdd, point.load_a)["devices"]
    elements = stability.elements(reg, corner.res, corner.temp, point.cl_f)
    return complex(loop.supply_gain(devices, elements, [PSRR_HZ])[0])


# ---------------------------------------------------------------- runs

def _workers(workers):
    return workers or max(1, len(os.sched_getaffinity(0)))


def measure_loop(bench, netlist, corner, point, outdir):
    header = benchrun.header(corner._replace(vdd=point.vdd), {"iload": point.load_a, "cload": point.cl_f})
    result = benchrun.run(bench, header, netlist, Path(outdir) / "loop" / point.folder)
    return benchrun.loop_gains(result)


def measure_step(bench, netlist, corner, vdd, cl_f, outdir):
    header = benchrun.header(corner._replace(vdd=vdd), {"cload": cl_f})
    folder = Path(outdir) / "loadstep" / f"{corner.name}_{vdd:g}V_{cl_f * 1e12:g}pF"
    result = benchrun.run(bench, header, netlist, folder)
    return benchrun.step_figures(result, benchrun.load_pulse(Path(bench).read_text()))


def measure_psrr(bench, netlist, corner, point, outdir):
    """The psrr bench's frequencies and VOUT/VIN at one point."""
    response = getattr(benchrun, "psrr_response", None)
    if response is None:
        raise ProofError("benchrun has no psrr_response, so the psrr bench cannot be read")
    header = benchrun.header(corner._replace(vdd=point.vdd), {"iload": point.load_a, "cload": point.cl_f})
    result = benchrun.run(bench, header, netlist, Path(outdir) / "psrr" / point.folder)
    return response(result)


def run(design, sizing, tables, benches, netlist, outdir, workers=None):
    summary = json.loads(Path(sizing).read_text())
    reg = stability.chosen(summary, design, Tables(tables))
    corners = {c.name: c for c in reg.plan.corners}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise ProofError(f"the limits file has no corner {', '.join(missing)}")
    steps = summary["stability"].get("steps")
    if not isinstance(steps, list) or not steps:
        raise ProofError(f"{sizing}: no load-step estimates")
    step_jobs = [(row["corner"], float(row["vin"]), float(row["cl_f"]), row) for row in steps
                 if any(math.isclose(row["cl_f"], cl) for cl in STEP_CL_F)]
    if not step_jobs:
        raise ProofError(f"{sizing}: no load-step estimate at {', '.join(f'{c * 1e12:g} pF' for c in STEP_CL_F)}")
    for name, *_ in step_jobs:
        if name not in corners:
            raise ProofError(f"{sizing}: a load-step estimate at {name}, which is no limits corner")

    points = [Point(name, corners[name].vdd, load, cl) for name in CORNERS for load in LOADS_A for cl in CL_F]
    if PSRR_CORNER not in corners:
        raise ProofError(f"the limits file has no corner {PSRR_CORNER}")
    supply_point = Point(PSRR_CORNER, corners[PSRR_CORNER].vdd, PSRR_LOAD_A, PSRR_CL_F)
    benches = Path(benches)
    freq = benchrun.frequencies()
    with ThreadPoolExecutor(_workers(workers)) as pool:
        loops = [pool.submit(measure_loop, benches / "loop.spice", netlist, corners[p.corner], p, outdir)
                 for p in points]
        runs = [pool.submit(measure_step, benches / "loadstep.spice", netlist, corners[name], vin, cl, outdir)
                for name, vin, cl, _ in step_jobs]
        supply_run = pool.submit(measure_psrr, benches / "psrr.spice", netlist, corners[PSRR_CORNER],
                                 supply_point, outdir)
        measured_loops = [job.result() for job in loops]
        measured_steps = [job.result() for job in runs]
        measured_supply = supply_run.result()

    readings, pairs, checks = [], [], []
    for point, (measured_freq, measured) in zip(points, measured_loops):
        if not np.allclose(measured_freq, freq):
            raise ProofError(f"{point.label}: the bench's grid is not the model's")
        gains, rhp, devices, elements = model_gains(reg, corners[point.corner], point, freq)
        model = {probe: loop.margins(freq, gains[probe]) for probe in loop.PROBES}
        bench = {probe: loop.margins(freq, measured[probe]) for probe in loop.PROBES}
        readings.append(Reading(point, model, bench, rhp))
        for probe in loop.PROBES:
            pairs += compare(point, probe, model[probe], bench[probe])
        if (point.corner, point.load_a, point.cl_f) == CLOSED_FORM_POINT:
            checks += closed_form_checks(devices, elements, freq, measured["A"])
    if not checks:
        raise ProofError("the closed forms' point is not among the proof's points")

    for (name, vin, cl, row), figures in zip(step_jobs, measured_steps):
        where = f"{name}, {vin:g} V, {cl * 1e12:g} pF"
        checks.append(Check("load-step undershoot estimate", where, row["dip_v"] * 1e3,
                            figures["undershoot_mv"], "mV", STEP_RATIO))
        checks.append(Check("load-step overshoot estimate", where, row["overshoot_v"] * 1e3,
                            figures["overshoot_mv"], "mV", STEP_RATIO))

    checks.append(psrr_check(supply_point, model_psrr_gain(reg, corners[PSRR_CORNER], supply_point),
                             *measured_supply))

    misses = [pair.text for pair in pairs if not pair.passed]
    misses += [f"{c.where}, {c.name}: model {c.model:.4g}, ngspice {c.measured:.4g} "
               f"({'difference' if c.difference else 'ratio'} {c.error}, limit {c.limit:g})"
               for c in checks if not c.passed]
    return Outcome(tuple(readings), tuple(pairs), tuple(checks), tuple(misses))


# ---------------------------------------------------------------- report

def _margin_cell(m):
    gm = f"{m.gain_margin_db:.1f} dB at {m.f180_hz / 1e6:.3g} MHz" if math.isfinite(m.f180_hz) else "none"
    return f"{m.phase_margin:.1f} deg at {m.crossover_hz / 1e6:.3g} MHz", gm


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    line = lambda cells: "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(r) for r in rows), rule]) + "\n"


def report(outcome):
    """The proof's tables in reStructuredText, for the regulator note."""
    rows = []
    for r in outcome.readings:
        for probe in loop.PROBES:
            model, bench = _margin_cell(r.model[probe]), _margin_cell(r.measured[probe])
            verdict = all(p.passed for p in outcome.pairs if p.point == r.point and p.probe == probe)
            rows.append([r.point.label, PROBE_LABELS[probe], model[0], bench[0], model[1], bench[1],
                         str(r.open_rhp[probe]), "agrees" if verdict else "MISSES"])
    text = [_table(["Point", "Probe", "Model: margin", "ngspice: margin", "Model: gain margin",
                    "ngspice: gain margin", "Open-loop RHP", "Result"], rows)]
    unstable = [f"{r.point.label} ({PROBE_LABELS[probe]})" for r in outcome.readings
                for probe in loop.PROBES if r.open_rhp[probe]]
    if unstable:
        text.append("\nWith the loop opened the model has right-half-plane poles at " + ", ".join(unstable)
                    + ", so the Bode margin there is not a stability test.\n")
    else:
        text.append("\nWith either probe's loop opened the model has no right-half-plane pole at any of "
                    "these points, so every margin above is a stability test.\n")
    checks = [[c.name, c.where, f"{c.model:.4g} {c.unit}".strip(), f"{c.measured:.4g} {c.unit}".strip(),
               c.error, f"{c.limit:g} {c.unit}" if c.difference else f"{c.limit:g}",
               "agrees" if c.passed else "MISSES"] for c in outcome.checks]
    text.append("\n" + _table(["Figure", "At", "Model", "ngspice", "Ratio or difference", "Limit", "Result"],
                               checks))
    text.append("\n" + ("Every pair agrees.\n" if outcome.passed else
                        "Misses:\n\n" + "".join(f"- {m}\n" for m in outcome.misses)))
    return "".join(text)
