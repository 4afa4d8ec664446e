"""Loop and load-step testbench runs of the regulator, and the figures read from them.

The direct operating point of the regulator does not converge at 1.8 V at every corner,
so each run first sweeps the supply down from 3.3 V, writes the last point as node sets
and then runs the bench's own control block from that point. signoff calls these runs
as command benches; make proof calls them with its own header.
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

# the load step is read this long after each edge's end
SETTLE_AFTER_S = 10e-6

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


def run(bench, header_text, cells, folder, executable="ngspice"):
    """The supply sweep, then the bench from its last point, in folder."""
    folder = Path(folder)
    bench_text = Path(bench).read_text()
    circuit, control = bench_parts(bench_text)
    vdd = parameter(header_text, "vdd")
    ngspice(sweep_deck(header_text, cells, circuit, vdd), folder, "sweep", executable)
    nodes = folder / "sweep_nodes.txt"
    if not nodes.is_file():
        raise BenchError(f"{folder}: the supply sweep wrote no node file")
    nodesets, swept = node_sets(nodes.read_text())
    ngspice(bench_deck(header_text, cells, circuit, control, nodesets), folder, "bench", executable)
    return Run(folder, vdd, swept)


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


def load_pulse(bench_text):
    """The load source's pulse, which sets where the load-step bench reads VOUT."""
    match = re.search(r"^iload\s+\S+\s+\S+\s+pulse\s*\(([^)]*)\)", bench_text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise BenchError("the bench has no Iload pulse")
    words = match[1].replace(",", " ").split()
    if len(words) < 6:
        raise BenchError(f"the Iload pulse has {len(words)} values, expected at least 6")
    return Pulse(*(spice_number(word) for word in words[:6]))


def _at(time, values, t):
    return float(np.interp(t, time, values))


def step_figures(result, pulse):
    """Both edges' deviation from the value before the edge, the settling error from the
    value at the end of each hold, and the lowest pass-gate voltage."""
    data = _table(result.folder / STEP_FILE, 4)
    time, vout, gate = data[:, 0], data[:, 1], data[:, 3]
    if not np.allclose(data[:, 0], data[:, 2]):
        raise BenchError(f"{result.folder / STEP_FILE}: the two vectors are on different time points")
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{result.folder / STEP_FILE}: time does not rise")
    check_operating_point(result, float(vout[0]))
    (rise_start, rise_end), (fall_start, fall_end) = pulse.edges
    stop = time[-1]
    if fall_end + SETTLE_AFTER_S >= stop or rise_end + SETTLE_AFTER_S >= fall_start:
        raise BenchError(f"{result.folder / STEP_FILE}: the run ends at {stop:g} s, too soon after the "
                         f"edges at {rise_start:g} and {fall_start:g} s")

    def window(start, end):
        keep = (time >= start) & (time <= end)
        if np.count_nonzero(keep) < 2:
            raise BenchError(f"{result.folder / STEP_FILE}: fewer than two points between {start:g} and {end:g} s")
        return keep

    before_rise = _at(time, vout, rise_start)
    before_fall = _at(time, vout, fall_start)
    low = window(rise_start, fall_start)
    high = window(fall_start, stop)
    settled_high = window(rise_end + SETTLE_AFTER_S, fall_start)
    settled_low = window(fall_end + SETTLE_AFTER_S, stop)
    settle_rise = np.max(np.abs(vout[settled_high] - before_fall))
    settle_fall = np.max(np.abs(vout[settled_low] - vout[-1]))
    return {"undershoot_mv": 1e3 * (before_rise - np.min(vout[low])),
            "overshoot_mv": 1e3 * (np.max(vout[high]) - before_fall),
            "settle_mv": 1e3 * max(settle_rise, settle_fall),
            "settle_rise_mv": 1e3 * settle_rise,
            "settle_fall_mv": 1e3 * settle_fall,
            "vout_light_v": before_rise,
            "vout_heavy_v": before_fall,
            "n2_min_v": float(np.min(gate))}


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
