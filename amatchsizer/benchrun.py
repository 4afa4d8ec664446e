"""Testbench runs of the regulator, and the figures read from them.

The direct operating point of the regulator does not converge at 1.8 V at every corner,
so a bench that starts from a powered state first sweeps the supply down from 3.3 V,
writes the last point as node sets and then runs the bench's own control block from that
point. The start-up benches begin with VIN at zero and need no sweep. signoff calls these
runs as command benches; make proof calls them with its own header.
"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop, spice

TOP_V = 3.3
SWEEP_STEP_V = 0.01
OPTRAN = "optran 1 1 1 0 10u 0"

# the bench's own operating point must be the sweep's last point
OP_TOLERANCE_V = 1e-3

# the loop bench's AC grid: 10 uHz, well below the dominant pole, to 10 GHz at 40 points a decade
FREQ_LOW_HZ = 1e-5
FREQ_HIGH_HZ = 1e10
PER_DECADE = 40

LOOP_FILES = {"A": ("loop_vout_voltage.txt", "loop_vout_current.txt"),
              "B": ("loop_gate_voltage.txt", "loop_gate_current.txt")}
STEP_FILE = "loadstep.txt"
START_FILE = "startup.txt"
LINE_FILE = "linestep.txt"
PSRR_AC_FILE = "psrr_ac.txt"
PSRR_DC_FILE = "psrr_dc.txt"
NOISE_OP_FILE = "noise_op.txt"
NOISE_DENSITY_FILE = "noise_density.txt"
NOISE_INTEGRATED_FILE = "noise_integrated.txt"

# the psrr bench's AC grid, and the band in which its worst gain is read
PSRR_LOW_HZ = 1e-3
PSRR_HIGH_HZ = 1e7
PSRR_PER_DECADE = 20
PSRR_AT_HZ = 1e5
PSRR_BAND_HZ = (10.0, 1e7)
# the psrr bench writes its DC sweep as VOUT's offset from this value, in microvolts
PSRR_DC_OFFSET_V = 1.2

# the noise bench's grid and band; ngspice's own integral, our integral of its density and
# the sum of its sources must agree this closely, in rms
NOISE_BAND_HZ = (10.0, 1e6)
NOISE_PER_DECADE = 20
NOISE_AGREEMENT = 0.02
NOISE_CONTRIBUTORS = 5

# a DC slope below this (-180 dB) is taken as no slope at all
SLOPE_LEAST = 1e-9

# VOUT is read this long after the last change of VIN or of the bias core's hold
READ_AFTER_S = 100e-6
# the first stage counts as off while its tail carries less than this share of its final current,
# and as never woken where its final current is below TAIL_LEAST_A
TAIL_ON_SHARE = 0.5
TAIL_LEAST_A = 1e-9
# a held bias core must sit this close to VSS before its release
HOLD_MAX_V = 0.05

# the load step is read this long after each edge's end
SETTLE_AFTER_S = 10e-6
# the ringing after each edge is read from here to the end of its hold
RING_AFTER_S = SETTLE_AFTER_S / 2

FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|is not available|transient op", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def frequencies():
    return loop.frequencies(FREQ_LOW_HZ, FREQ_HIGH_HZ, PER_DECADE)


# ---------------------------------------------------------------- decks

def header(corner, params):
    """Models, temperature and parameters of one limits corner, as signoff writes them."""
    if corner.res != corner.cap:
        raise BenchError(f"{corner.name}: resistor section {corner.res} and capacitor section "
                         f"{corner.cap} differ, which the model's tables do not cover")
    models = spice.models_dir()
    words = " ".join(f"{key}={value:g}" for key, value in params.items())
    lines = [f"* {corner.name} {words}: written by amatchsizer.benchrun",
             f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
             f".lib {models / 'cornerRES.lib'} res_{corner.res}",
             f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def parameter(header_text, name):
    """The last .param value of name in a header; a missing or garbled one raises."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", header_text, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise BenchError(f"the header sets no .param {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"the header's .param {name}={found[-1]} is not a number") from None


def bench_parts(text):
    """A bench netlist's circuit lines and its control block, without the title and .end."""
    lines = text.splitlines()[1:]
    circuit, control, inside, cell = [], [], False, None
    for line in lines:
        word = line.strip().lower()
        # the cells come from the netlist the run is given, never from the bench's own copy
        if word.startswith(".subckt"):
            if cell is not None:
                raise BenchError(f"a .subckt inside .subckt {cell}")
            cell = word.split()[1] if len(word.split()) > 1 else "?"
            continue
        if cell is not None:
            if word.startswith(".ends"):
                cell = None
            continue
        if word == ".control":
            if control:
                raise BenchError("the bench has more than one control block")
            inside = True
        if inside:
            control.append(line)
        elif word != ".end":
            circuit.append(line)
        if word == ".endc":
            inside = False
    if cell is not None:
        raise BenchError(f"the bench's .subckt {cell} has no .ends")
    if inside:
        raise BenchError("the bench's control block has no .endc")
    if not control:
        raise BenchError("the bench has no control block")
    if not any(re.match(r"vin\s", line, re.IGNORECASE) for line in circuit):
        raise BenchError("the bench has no source Vin to sweep")
    return "\n".join(circuit), "\n".join(control)


def _params(header_text):
    """The header's .param lines, repeated after the bench's own defaults so that they hold."""
    return "\n".join(line for line in header_text.splitlines() if line.lower().startswith(".param"))


def sweep_deck(header_text, cells, circuit, vdd):
    top = max(TOP_V, vdd) + SWEEP_STEP_V
    return "\n".join([header_text.rstrip("\n"), f".include {Path(cells).resolve()}", circuit,
                      _params(header_text), ".control", OPTRAN, f"dc vin {top:g} {vdd:g} {-SWEEP_STEP_V:g}",
                      "wrnodev sweep_nodes.txt", ".endc", ".end", ""])


def node_sets(text):
    """wrnodev's .ic lines as .nodeset lines, and the voltages by node."""
    voltages = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match is None:
            raise BenchError(f"an unread line in the sweep's node file: {line!r}")
        try:
            voltages[match[1].lower()] = float(match[2])
        except ValueError:
            raise BenchError(f"a node voltage that is not a number: {line!r}") from None
    if "vout" not in voltages:
        raise BenchError("the sweep's node file holds no v(vout)")
    lines = [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]
    return "\n".join(lines), voltages


def bench_deck(header_text, cells, circuit, control, nodesets):
    return "\n".join([header_text.rstrip("\n"), f".include {Path(cells).resolve()}", circuit,
                      _params(header_text), nodesets, control, ".end", ""])


# ---------------------------------------------------------------- runs

def ngspice(deck, folder, name, executable="ngspice"):
    """One batch run in folder, on one thread; any error in its log raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                             text=True, env=env)
    except OSError as error:
        raise BenchError(f"ngspice cannot start: {error}") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"{folder / name}.sp: ngspice ended with code {run.returncode}")
    fatal = FATAL.search(log)
    if fatal:
        line = log[log.rfind("\n", 0, fatal.start()) + 1:log.find("\n", fatal.end())]
        raise BenchError(f"{folder / name}.sp: ngspice reported {line.strip()!r}")
    return log


@dataclass(frozen=True)
class Run:
    folder: Path
    vdd: float
    swept: dict


def run(bench, header_text, cells, folder, executable="ngspice", sweep=True, start_v=None):
    """The supply sweep down to start_v (the corner's vdd unless given), then the bench from
    its last point, in folder. Without the sweep the bench runs from its own operating point."""
    folder = Path(folder)
    bench_text = Path(bench).read_text()
    circuit, control = bench_parts(bench_text)
    vdd = parameter(header_text, "vdd")
    if not sweep:
        ngspice(bench_deck(header_text, cells, circuit, control, ""), folder, "bench", executable)
        return Run(folder, vdd, {})
    start = vdd if start_v is None else start_v
    ngspice(sweep_deck(header_text, cells, circuit, start), folder, "sweep", executable)
    nodes = folder / "sweep_nodes.txt"
    if not nodes.is_file():
        raise BenchError(f"{folder}: the supply sweep wrote no node file")
    nodesets, swept = node_sets(nodes.read_text())
    ngspice(bench_deck(header_text, cells, circuit, control, nodesets), folder, "bench", executable)
    return Run(folder, start, swept)


# ---------------------------------------------------------------- reading

def _table(path, columns):
    if not Path(path).is_file():
        raise BenchError(f"the bench wrote no {Path(path).name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value that is not finite")
    return data


def check_operating_point(result, vout):
    if abs(vout - result.swept["vout"]) > OP_TOLERANCE_V:
        raise BenchError(f"{result.folder}: the bench's operating point has VOUT {vout:.4f} V, "
                         f"the supply sweep {result.swept['vout']:.4f} V")


def loop_gains(result):
    """Frequency and each probe's loop gain from the four AC runs of the loop bench."""
    op = _table_op(result.folder / "loop_op.txt")
    check_operating_point(result, op)
    freq = frequencies()
    gains = {}
    for probe, (voltage, current) in LOOP_FILES.items():
        runs = [_table(result.folder / name, 9) for name in (voltage, current)]
        for data in runs:
            if data.shape[0] != freq.size or not all(
                    np.allclose(data[:, k], freq, rtol=1e-6) for k in (0, 3, 6)):
                raise BenchError(f"{result.folder}: probe {probe}'s runs are not on the grid of "
                                 f"{freq.size} points from {FREQ_LOW_HZ:g} to {FREQ_HIGH_HZ:g} Hz")

        def vector(data, k):
            return data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k]

        gains[probe] = loop.loop_gain(vector(runs[0], 0), vector(runs[0], 1), vector(runs[1], 2))
    return freq, gains


def _table_op(path):
    if not Path(path).is_file():
        raise BenchError(f"the bench wrote no {Path(path).name}")
    words = Path(path).read_text().split()
    try:
        return float(words[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{path}: no operating-point voltage") from None


PROBE_NAMES = {"A": "", "B": "_n2"}


def loop_figures(freq, gains):
    """The figures each probe prints: least margin, its crossover, gain margin and -180 degrees."""
    figures = {}
    for probe, suffix in PROBE_NAMES.items():
        m = loop.margins(freq, gains[probe])
        figures[f"pm{suffix}_deg"] = m.phase_margin
        figures[f"crossover{suffix}_hz"] = m.crossover_hz
        figures[f"crossings{suffix}"] = len(m.crossings)
        if math.isfinite(m.f180_hz):
            figures[f"gm{suffix}_db"] = m.gain_margin_db
            figures[f"f180{suffix}_hz"] = m.f180_hz
    figures["dc_loop_gain_db"] = 20.0 * math.log10(abs(gains["A"][0]))
    return figures


@dataclass(frozen=True)
class Pulse:
    low: float
    high: float
    delay: float
    rise: float
    fall: float
    width: float

    @property
    def edges(self):
        """Start and end of the rising and the falling edge."""
        fall = self.delay + self.rise + self.width
        return (self.delay, self.delay + self.rise), (fall, fall + self.fall)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if match is None:
        raise BenchError(f"{word!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def _wave_words(bench_text, source, kind, vdd=None):
    """The values of one source's pulse or pwl, with {vdd} replaced by the supply given."""
    match = re.search(rf"^{source}\s+\S+\s+\S+\s+{kind}\s*\(([^)]*)\)", bench_text,
                      re.IGNORECASE | re.MULTILINE)
    if match is None:
        return None
    words = match[1].replace(",", " ").split()
    if vdd is not None:
        words = [f"{vdd:g}" if word.lower() == "{vdd}" else word for word in words]
    return words


def _pulse(bench_text, source):
    words = _wave_words(bench_text, source, "pulse")
    if words is None:
        raise BenchError(f"the bench has no {source} pulse")
    if len(words) < 6:
        raise BenchError(f"the {source} pulse has {len(words)} values, expected at least 6")
    return Pulse(*(spice_number(word) for word in words[:6]))


def load_pulse(bench_text):
    """The load source's pulse, which sets where the load-step bench reads VOUT."""
    return _pulse(bench_text, "Iload")


def supply_pulse(bench_text):
    """The supply's pulse, which sets where the line-step bench reads VOUT."""
    return _pulse(bench_text, "Vin")


def pwl_times(bench_text, source, vdd):
    """The breakpoint times of one source's pwl; None where the bench has no such source."""
    words = _wave_words(bench_text, source, "pwl", vdd)
    if words is None:
        return None
    if len(words) < 4 or len(words) % 2:
        raise BenchError(f"the {source} pwl has {len(words)} values, expected pairs of time and value")
    values = [spice_number(word) for word in words]
    times = values[0::2]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise BenchError(f"the {source} pwl's times do not rise")
    return times


def _at(time, values, t):
    return float(np.interp(t, time, values))


def _waves(path, count):
    """Time and count vectors of a wrdata file, which must share one rising time axis."""
    data = _table(path, 2 * count)
    time = data[:, 0]
    if not all(np.allclose(time, data[:, k]) for k in range(2, 2 * count, 2)):
        raise BenchError(f"{path}: the vectors are on different time points")
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return time, [data[:, 2 * k + 1] for k in range(count)]


@dataclass(frozen=True)
class Edges:
    """VOUT around a pulse's two edges: the value before each, the windows from each edge on,
    the settling error of each hold from SETTLE_AFTER_S after its edge, and the peak-to-peak
    of each hold from RING_AFTER_S after its edge."""

    before_rise: float
    before_fall: float
    high: np.ndarray
    low: np.ndarray
    settle_rise: float
    settle_fall: float
    ring_rise: float
    ring_fall: float


def edges(path, time, vout, pulse):
    (rise_start, rise_end), (fall_start, fall_end) = pulse.edges
    stop = time[-1]
    if fall_end + SETTLE_AFTER_S >= stop or rise_end + SETTLE_AFTER_S >= fall_start:
        raise BenchError(f"{path}: the run ends at {stop:g} s, too soon after the "
                         f"edges at {rise_start:g} and {fall_start:g} s")

    def window(start, end):
        keep = (time >= start) & (time <= end)
        if np.count_nonzero(keep) < 2:
            raise BenchError(f"{path}: fewer than two points between {start:g} and {end:g} s")
        return keep

    def ring(start, end):
        held = vout[window(start + RING_AFTER_S, end)]
        return float(np.max(held) - np.min(held))

    before_fall = _at(time, vout, fall_start)
    return Edges(_at(time, vout, rise_start), before_fall, window(rise_start, fall_start),
                 window(fall_start, stop),
                 float(np.max(np.abs(vout[window(rise_end + SETTLE_AFTER_S, fall_start)] - before_fall))),
                 float(np.max(np.abs(vout[window(fall_end + SETTLE_AFTER_S, stop)] - vout[-1]))),
                 ring(rise_end, fall_start), ring(fall_end, stop))


def step_figures(result, pulse):
    """Both edges' deviation from the value before the edge, the settling error from the
    value at the end of each hold, the ringing after each edge and the lowest pass-gate voltage."""
    path = result.folder / STEP_FILE
    time, (vout, gate) = _waves(path, 2)
    check_operating_point(result, float(vout[0]))
    e = edges(path, time, vout, pulse)
    return {"undershoot_mv": 1e3 * (e.before_rise - np.min(vout[e.high])),
            "overshoot_mv": 1e3 * (np.max(vout[e.low]) - e.before_fall),
            "settle_mv": 1e3 * max(e.settle_rise, e.settle_fall),
            "settle_rise_mv": 1e3 * e.settle_rise,
            "settle_fall_mv": 1e3 * e.settle_fall,
            "ring_rise_mv": 1e3 * e.ring_rise,
            "ring_fall_mv": 1e3 * e.ring_fall,
            "vout_light_v": e.before_rise,
            "vout_heavy_v": e.before_fall,
            "n2_min_v": float(np.min(gate))}


# the command benches by kind; each runs its deck and reads its figures
BENCH_KINDS = ("loop", "loadstep", "linestep", "startup", "psrr", "noise")


def bench_figures(kind, bench, header_text, cells, folder):
    """One run of a command bench of the given kind: its figures, and the plain lines that
    only the noise bench prints."""
    text = Path(bench).read_text()
    if kind == "startup":
        events = start_events(text, parameter(header_text, "vdd"))
        return start_figures(run(bench, header_text, cells, folder, sweep=False), *events), []
    if kind == "linestep":
        pulse = supply_pulse(text)
        return line_figures(run(bench, header_text, cells, folder, start_v=pulse.low), pulse), []
    if kind == "psrr":
        return psrr_figures(run(bench, header_text, cells, folder)), []
    if kind == "noise":
        return noise_figures(run(bench, header_text, cells, folder))
    if kind == "loop":
        return loop_figures(*loop_gains(run(bench, header_text, cells, folder))), []
    if kind == "loadstep":
        return step_figures(run(bench, header_text, cells, folder), load_pulse(text)), []
    raise BenchError(f"no command bench of kind {kind!r}; the kinds are {', '.join(BENCH_KINDS)}")


def printed(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def notes(figures):
    """Plain lines for what a run could not print as a figure."""
    found = []
    for probe, suffix in PROBE_NAMES.items():
        if f"pm{suffix}_deg" in figures and f"gm{suffix}_db" not in figures:
            name = "VOUT-VSENSE" if probe == "A" else "N2-PG"
            found.append(f"loop: the {name} probe's phase does not reach -180 degrees between "
                         f"{FREQ_LOW_HZ:g} and {FREQ_HIGH_HZ:g} Hz, so it has no gain margin")
    return found


# ---------------------------------------------------------------- start-up

def start_events(bench_text, vdd):
    """When VIN last changes and, for a bench that holds the bias core, when the hold's
    release starts and ends (the last two breakpoints of Vhold)."""
    ramp = pwl_times(bench_text, "Vin", vdd)
    if ramp is None:
        raise BenchError("the start-up bench has no Vin pwl")
    hold = pwl_times(bench_text, "Vhold", vdd)
    return ramp[-1], (tuple(hold[-2:]) if hold is not None else None)


def start_figures(result, ramp_end, release=None):
    """VOUT 100 us after the last event and its peak up to then, and the pass device's
    largest source-gate voltage while the first stage's tail is off, against its threshold.

    A bench that holds the bias core (release given as the start and end of the hold's
    falling edge) writes vbn as a sixth vector, and the core must have been held at VSS from
    the ramp's end until the release starts.
    """
    time, vectors = _waves(result.folder / START_FILE, 6 if release is not None else 5)
    vout, vin, gate = vectors[:3]
    tail, threshold = np.abs(vectors[3]), np.abs(vectors[4])
    last = ramp_end if release is None else max(ramp_end, release[1])
    read = last + READ_AFTER_S
    if time[-1] < read * (1.0 - 1e-9):
        raise BenchError(f"{result.folder / START_FILE}: the run ends at {time[-1]:g} s, before VOUT "
                         f"is read at {read:g} s")
    upto = time <= read * (1.0 + 1e-9)
    settled_tail = _at(time, tail, read)
    woke = settled_tail >= TAIL_LEAST_A
    off = upto & (tail < TAIL_ON_SHARE * settled_tail) if woke else upto
    if not np.any(off):
        raise BenchError(f"{result.folder / START_FILE}: the tail is never off, so the run does not "
                         f"start from an unpowered state")
    vsg = float(np.max(vin[off] - gate[off]))
    vth = _at(time, threshold, read)
    figures = {"vout_end": _at(time, vout, read),
               "vout_peak": float(np.max(vout[upto])),
               "pass_vsg_tail_off_v": vsg,
               "pass_vth_v": vth,
               "pass_off_margin_mv": 1e3 * (vth - vsg),
               "tail_ua": 1e6 * settled_tail}
    if release is not None:
        core = vectors[5]
        held = (time > ramp_end) & (time < release[0])
        if not np.any(held):
            raise BenchError(f"{result.folder / START_FILE}: no point between the ramp's end and the release")
        if np.max(np.abs(core[held])) > HOLD_MAX_V:
            raise BenchError(f"{result.folder / START_FILE}: vbn reached {np.max(np.abs(core[held])):.3f} V "
                             f"before the release, so the core was not held at zero current")
        awake = np.flatnonzero((time >= release[0]) & upto & (tail >= TAIL_ON_SHARE * settled_tail))
        if woke and awake.size:
            figures["start_us"] = 1e6 * (time[awake[0]] - release[0])
    return figures


# ---------------------------------------------------------------- line step

def line_figures(result, pulse):
    """Each edge's deviation from the value before it, the peak of VOUT over the run, its
    least value from the falling edge on, and the settling error and ringing after each edge."""
    path = result.folder / LINE_FILE
    time, (vout, _vin, _gate) = _waves(path, 3)
    check_operating_point(result, float(vout[0]))
    e = edges(path, time, vout, pulse)
    rise = np.max(np.abs(vout[e.high] - e.before_rise))
    fall = np.max(np.abs(vout[e.low] - e.before_fall))
    return {"deviation_mv": 1e3 * max(rise, fall),
            "deviation_rise_mv": 1e3 * rise,
            "deviation_fall_mv": 1e3 * fall,
            "vout_peak": float(np.max(vout)),
            "vout_min": float(np.min(vout[e.low])),
            "settle_rise_mv": 1e3 * e.settle_rise,
            "settle_fall_mv": 1e3 * e.settle_fall,
            "ring_rise_mv": 1e3 * e.ring_rise,
            "ring_fall_mv": 1e3 * e.ring_fall}


# ---------------------------------------------------------------- supply rejection

def psrr_frequencies():
    return loop.frequencies(PSRR_LOW_HZ, PSRR_HIGH_HZ, PSRR_PER_DECADE)


def psrr_response(result):
    """Frequency and VOUT/VIN of the psrr bench's AC run (VIN carries 1 V of AC)."""
    data = _table(result.folder / PSRR_AC_FILE, 3)
    freq = psrr_frequencies()
    if data.shape[0] != freq.size or not np.allclose(data[:, 0], freq, rtol=1e-6):
        raise BenchError(f"{result.folder / PSRR_AC_FILE}: not on the grid of {freq.size} points from "
                         f"{PSRR_LOW_HZ:g} to {PSRR_HIGH_HZ:g} Hz")
    return freq, data[:, 1] + 1j * data[:, 2]


def supply_slope(result):
    """dVOUT/dVIN from a straight line through the DC sweep of 10 mV either side of the bias point."""
    data = _table(result.folder / PSRR_DC_FILE, 2)
    vin, vout = data[:, 0], PSRR_DC_OFFSET_V + 1e-6 * data[:, 1]
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if np.any(np.diff(vin) <= 0) or vin[0] > result.vdd - 9e-3 or vin[-1] < result.vdd + 9e-3:
        raise BenchError(f"{result.folder / PSRR_DC_FILE}: the sweep does not span {result.vdd:g} V "
                         f"+-10 mV in distinct steps")
    check_operating_point(result, _at(vin, vout, result.vdd))
    slope = float(np.polyfit(vin - result.vdd, vout, 1)[0])
    if abs(slope) < SLOPE_LEAST:
        raise BenchError(f"{result.folder / PSRR_DC_FILE}: VOUT does not move with VIN at all")
    return slope


def psrr_figures(result):
    """Rejection at 100 kHz, the worst gain from VIN to VOUT in the band and where it lies,
    and the 1 mHz point against the DC slope at the same VIN."""
    freq, response = psrr_response(result)
    with np.errstate(divide="ignore"):
        gain_db = 20.0 * np.log10(np.abs(response))
    if not np.all(np.isfinite(gain_db)):
        raise BenchError(f"{result.folder / PSRR_AC_FILE}: VOUT is zero at some frequency")
    log_freq = np.log10(freq)
    at = float(np.interp(math.log10(PSRR_AT_HZ), log_freq, gain_db))
    band = (freq >= PSRR_BAND_HZ[0] * (1 - 1e-9)) & (freq <= PSRR_BAND_HZ[1] * (1 + 1e-9))
    worst = np.flatnonzero(band)[np.argmax(gain_db[band])]
    slope = supply_slope(result)
    ratio = response[0] / slope
    if ratio.real <= 0:
        raise BenchError(f"{result.folder}: VOUT/VIN at {freq[0]:g} Hz ({response[0]:.3g}) and the DC slope "
                         f"({slope:.3g}) have opposite signs")
    return {"psrr_100k_db": -at,
            "gain_worst_db": float(gain_db[worst]),
            "gain_worst_hz": float(freq[worst]),
            "gain_lowest_hz_db": float(gain_db[0]),
            "dc_slope_db": 20.0 * math.log10(abs(slope)),
            "lowfreq_error_db": abs(20.0 * math.log10(abs(ratio)))}


# ---------------------------------------------------------------- noise

def band_power(freq, density):
    """Integral of a power density over freq, taking each interval as a power law in
    frequency, which is exact for flat and 1/f spectra. An interval with a zero end is
    taken as a straight line."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 2 or freq.size != density.size:
        raise BenchError("a noise density needs two or more points, one for each frequency")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise BenchError("the frequencies of a noise density must be positive and rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise BenchError("a noise density that is negative or not finite")
    total = 0.0
    for f0, f1, s0, s1 in zip(freq[:-1], freq[1:], density[:-1], density[1:]):
        if s0 == 0 or s1 == 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        ratio = math.log(f1 / f0)
        slope = math.log(s1 / s0) / ratio + 1.0
        if abs(slope) * ratio < 1e-9:
            total += s0 * f0 * ratio
        else:
            total += s0 * f0 * math.expm1(slope * ratio) / slope
    return total


def noise_frequencies():
    return loop.frequencies(NOISE_BAND_HZ[0], NOISE_BAND_HZ[1], NOISE_PER_DECADE)


def noise_integrals(path):
    """Every name = value line of ngspice's integrated noise, in file order; the names of
    the OSDI devices' sources hold spaces, and PSP names two of its sources flicker."""
    if not Path(path).is_file():
        raise BenchError(f"the bench wrote no {Path(path).name}")
    found = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S.*?)\s+=\s+(\S+)\s*", line)
        if match is None:
            raise BenchError(f"{path}: an unread line {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{path}: {match[1]} is not a number ({match[2]!r})") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}: {match[1]} is not finite")
        found.append((match[1], value))
    return found


def device_name(instance):
    """The regulator's own device of a noise instance, with its unit index dropped
    (n.x1.xm2_3.nsg13_hv_pmos is M2, r.x1.xcc_1.r1 is CC)."""
    path = instance.split(".")[1:] or [instance]
    word = path[1] if len(path) > 1 else path[0]
    if word.startswith("x"):
        word = word[1:]
    return re.sub(r"_\d+$", "", word).upper()


def noise_sources(integrals):
    """Each device's integrated output noise in V^2 and its count of instances, from
    ngspice's integral of every source.

    ngspice also writes a total for each instance, but for the kit's OSDI devices that
    figure does not add up from the instance's own sources, so the sources are summed
    here and the instance totals are left out. An instance's total is the name that
    starts the names of its sources.
    """
    names = {name for name, _ in integrals if name.startswith("onoise_total_")}

    def owner(name):
        cuts = [match.start() for match in re.finditer("_", name)]
        return next((name[:cut] for cut in reversed(cuts) if name[:cut] in names), None)

    owners = {name: owner(name) for name in names}
    instances = {found for found in owners.values() if found}
    power, units = {}, {}
    for name, value in integrals:
        if name not in names or name in instances:
            continue
        instance = owners[name] or name
        device = device_name(instance[len("onoise_total_"):])
        power[device] = power.get(device, 0.0) + value ** 2
        units.setdefault(device, set()).add(instance)
    if not power:
        raise BenchError("ngspice wrote no noise source's integral")
    return power, {device: len(found) for device, found in units.items()}


def largest(power, count=NOISE_CONTRIBUTORS):
    """The count largest entries of power, largest first, ties in name order."""
    return sorted(power.items(), key=lambda item: (-item[1], item[0]))[:count]


def noise_figures(result):
    """The output noise integrated over the band, and plain lines for ngspice's own integral
    and the largest contributors by device.

    ngspice's integral, ours of its density and the sum of its sources must agree within
    NOISE_AGREEMENT.
    """
    check_operating_point(result, _table_op(result.folder / NOISE_OP_FILE))
    path = result.folder / NOISE_DENSITY_FILE
    data = _table(path, 2)
    freq = noise_frequencies()
    if data.shape[0] != freq.size or not np.allclose(data[:, 0], freq, rtol=1e-6):
        raise BenchError(f"{path}: not on the grid of {freq.size} points from {NOISE_BAND_HZ[0]:g} "
                         f"to {NOISE_BAND_HZ[1]:g} Hz")
    ours = math.sqrt(band_power(data[:, 0], data[:, 1] ** 2))

    integrals = noise_integrals(result.folder / NOISE_INTEGRATED_FILE)
    totals = [value for name, value in integrals if name == "onoise_total"]
    if len(totals) != 1:
        raise BenchError(f"{result.folder / NOISE_INTEGRATED_FILE}: {len(totals)} values of onoise_total")
    total = totals[0]
    if total <= 0 or ours <= 0:
        raise BenchError(f"{result.folder}: the output noise is not positive (ngspice {total:g} V, "
                         f"the density {ours:g} V)")
    power, units = noise_sources(integrals)
    summed = math.sqrt(sum(power.values()))
    for name, value in (("the integral of the density", ours), ("the sum of the sources", summed)):
        if abs(value / total - 1.0) > NOISE_AGREEMENT:
            raise BenchError(f"{result.folder}: {name} reads {1e6 * value:.3f} uVrms against ngspice's "
                             f"own {1e6 * total:.3f} uVrms")

    band = f"{NOISE_BAND_HZ[0]:g} Hz to {NOISE_BAND_HZ[1] / 1e6:g} MHz"
    lines = [f"noise: ngspice integrates {1e6 * total:.2f} uVrms from {band}, the written density "
             f"{1e6 * ours:.2f} uVrms"]
    for rank, (device, value) in enumerate(largest(power), 1):
        count = f" ({units[device]} units)" if units[device] > 1 else ""
        lines.append(f"noise contributor {rank}: {device}{count} {1e6 * math.sqrt(value):.2f} uVrms "
                     f"({100 * value / summed ** 2:.1f} %)")
    return {"noise_uvrms": 1e6 * ours}, lines
