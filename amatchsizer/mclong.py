"""Monte Carlo of the whole regulator at one operating point, against the sizing's prediction."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from . import benchrun, regulator, schematic, spice
from .files import read_json

SAMPLES = 300
# make mc-long holds 300 samples to 10 %; a 40-sample sigma spreads by about 11 %, so the
# tests hold 40 samples only to 30 %
AGREEMENT = 0.10
SHORT_AGREEMENT = 0.30
INTERVAL = 0.90

CASES = ("clean", "quartered")
# the kit's libraries as a sample run loads them; every one is loaded, used or not, so that
# a seed draws the same values as in the sign-off's samples
MISMATCH_LIBRARIES = (("cornerMOSlv.lib", "mos_{process}_mismatch"),
                      ("cornerMOShv.lib", "mos_{process}_mismatch"),
                      ("cornerRES.lib", "res_{res}_mismatch"),
                      ("cornerCAP.lib", "cap_{cap}_mismatch"),
                      ("cornerHBT.lib", "hbt_typ_mismatch"))

FIGURE = re.compile(r"^vout_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


class MonteCarloError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks

def typical_corner(limits):
    """The limits file's one corner at the typical process, where the mismatch row runs."""
    try:
        corners = regulator.limits_corners(limits)
    except regulator.RegulatorError as error:
        raise MonteCarloError(str(error)) from None
    found = [corner for corner in corners if corner.process == "tt"]
    if len(found) != 1:
        raise MonteCarloError(f"{limits}: {len(found)} corners at the typical process, expected one")
    return found[0]


def header(corner, seed, iload):
    """Models with their mismatch sections, the seed, temperature and parameters of one sample."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MonteCarloError(f"a seed must be a positive whole number, got {seed!r}")
    models = spice.models_dir()
    sections = {"process": corner.process, "res": corner.res, "cap": corner.cap}
    lines = [f"* {corner.name} sample {seed}, iload {iload:g}: written by amatchsizer.mclong"]
    lines += [f".lib {models / library} {section.format(**sections)}" for library, section in MISMATCH_LIBRARIES]
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f".param iload={iload:g}"]
    return "\n".join(lines) + "\n"


def figure(log):
    """The one vout_mv that a sample prints, in mV."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise MonteCarloError(f"the sample printed vout_mv {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MonteCarloError(f"vout_mv = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MonteCarloError(f"vout_mv = {found[0]} is not finite")
    return value


def sample(parts, netlist, corner, seed, iload, folder, executable="ngspice"):
    """VOUT in mV of one seed, from the bench's circuit and control block (benchrun.bench_parts)."""
    deck = benchrun.bench_deck(header(corner, seed, iload), netlist, *parts, "")
    return figure(benchrun.ngspice(deck, folder, "mc", executable))


def run(bench, netlist, corner, samples, iload, folder, workers=None, executable="ngspice"):
    """VOUT in mV of seeds 1 to samples, each sample in its own folder."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise MonteCarloError(f"samples must be a whole number of two or more, got {samples!r}")
    folder = Path(folder)
    workers = workers or len(os.sched_getaffinity(0))
    parts = benchrun.bench_parts(Path(bench).read_text())

    def one(seed):
        return sample(parts, netlist, corner, seed, iload, folder / f"iload_{iload:g}_seed_{seed}", executable)

    with ThreadPoolExecutor(max_workers=min(workers, samples)) as pool:
        return np.array(list(pool.map(one, range(1, samples + 1))))


# ---------------------------------------------------------------- the quartered pair

def pair_names(summary):
    try:
        names = summary["arrays"]["pair"]["names"]
    except (KeyError, TypeError):
        raise MonteCarloError("the sizing names no input pair (arrays.pair.names)") from None
    if not isinstance(names, list) or len(names) != 2:
        raise MonteCarloError(f"the sizing's input pair must be two names, got {names!r}")
    return names


def quartered_sizes(summary):
    """The regulator's device rows with each pair unit at a quarter of its width, same L and count."""
    try:
        sizes = summary["regulator"]["devices"]
    except (KeyError, TypeError):
        raise MonteCarloError("the sizing holds no regulator devices") from None
    copy = dict(sizes)
    for name in pair_names(summary):
        if name not in sizes:
            raise MonteCarloError(f"the sizing's regulator has no device {name}")
        copy[name] = {**sizes[name], "w_um": sizes[name]["w_um"] / 4}
    return copy


def quartered_netlist(sizing, outdir):
    """The regulator's netlist with the pair quartered, built through the schematic in outdir."""
    summary = read_json(sizing, MonteCarloError, "the sizing")
    paths = schematic.build_sizes(quartered_sizes(summary), f"{Path(sizing).name}, pair quartered by mc-long",
                                  outdir)
    return paths[-1]


# ---------------------------------------------------------------- judging

@dataclass(frozen=True)
class Outcome:
    case: str
    iload: float
    samples: int
    mean_mv: float
    sigma_mv: float
    low_mv: float
    high_mv: float
    predicted_mv: float
    agreement: float

    @property
    def ratio(self):
        return self.sigma_mv / self.predicted_mv

    @property
    def agrees(self):
        return abs(self.ratio - 1) <= self.agreement


def interval(sigma, samples, level=INTERVAL):
    """The two-sided interval on a normal population's sigma from a sample sigma."""
    if samples < 2 or not math.isfinite(sigma) or sigma < 0:
        raise MonteCarloError(f"no interval for sigma {sigma!r} of {samples} samples")
    tail = (1 - level) / 2
    dof = samples - 1
    return sigma * math.sqrt(dof / chi2.ppf(1 - tail, dof)), sigma * math.sqrt(dof / chi2.ppf(tail, dof))


def predicted_mv(summary, case):
    """The sizing's sigma at VOUT (its 3 sigma over 3) for the clean or quartered pair, in mV."""
    if case not in CASES:
        raise MonteCarloError(f"unknown case {case!r}")
    try:
        value = float(summary["offset"][case]["sigma3_v"]) / 3 * 1e3
    except (KeyError, TypeError, ValueError):
        raise MonteCarloError(f"the sizing has no predicted 3 sigma for the {case} case") from None
    if not math.isfinite(value) or value <= 0:
        raise MonteCarloError(f"the sizing's {case} prediction must be positive, got {value!r}")
    return value


def judge(case, iload, values_mv, predicted, agreement=AGREEMENT):
    values_mv = np.asarray(values_mv, dtype=float)
    if values_mv.size < 2:
        raise MonteCarloError("need two or more samples")
    if not np.all(np.isfinite(values_mv)):
        raise MonteCarloError("a sample that is not finite")
    if not math.isfinite(predicted) or predicted <= 0:
        raise MonteCarloError(f"the predicted sigma must be positive, got {predicted!r}")
    sigma = float(np.std(values_mv, ddof=1))
    low, high = interval(sigma, int(values_mv.size))
    return Outcome(case, float(iload), int(values_mv.size), float(np.mean(values_mv)), sigma, low, high,
                   float(predicted), agreement)


def report(outcomes):
    lines = [f"| Case | Load (mA) | Samples | Mean (mV) | Sigma (mV) | {INTERVAL:.0%} interval (mV) | "
             "Predicted (mV) | Ratio | Within |",
             "|---|---|---|---|---|---|---|---|---|"]
    for o in outcomes:
        lines.append(f"| {o.case} | {o.iload * 1e3:g} | {o.samples} | {o.mean_mv:.2f} | {o.sigma_mv:.3f} | "
                     f"{o.low_mv:.3f} to {o.high_mv:.3f} | {o.predicted_mv:.3f} | {o.ratio:.3f} | "
                     f"{'yes' if o.agrees else 'no'} ({o.agreement:.0%}) |")
    return "\n".join(lines) + "\n"


def write_values(path, values_mv):
    lines = ["# written by python -m amatchsizer mc-long", "seed,vout_mv"]
    lines += [f"{seed},{value:.6f}" for seed, value in enumerate(values_mv, start=1)]
    Path(path).write_text("\n".join(lines) + "\n")


def study(sizing, limits, bench, netlist, outdir, samples=SAMPLES, workers=None):
    """Both cases at zero load at the typical corner, and the report, which is also written to
    report.md beside each case's values."""
    outdir = Path(outdir)
    summary = read_json(sizing, MonteCarloError, "the sizing")
    corner = typical_corner(limits)
    netlists = {"clean": Path(netlist), "quartered": quartered_netlist(sizing, outdir / "quartered_netlist")}
    outcomes = []
    for case in CASES:
        values = run(bench, netlists[case], corner, samples, 0.0, outdir / case, workers)
        write_values(outdir / f"{case}.csv", values)
        outcomes.append(judge(case, 0.0, values, predicted_mv(summary, case)))
    text = (f"At {corner.name} ({corner.process}, {corner.temp:g} C, {corner.vdd:g} V), zero load, "
            f"seeds 1 to {samples}.\n\n" + report(outcomes))
    (outdir / "report.md").write_text(f"<!-- written by python -m amatchsizer mc-long {sizing} -->\n" + text)
    return outcomes, text
