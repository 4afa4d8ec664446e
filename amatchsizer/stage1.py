"""Monte Carlo of the sized first stage alone, against the offset model's input sigma."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

STEP_V = 1e-3
# a deck of many more copies needs gmin stepping and runs far slower than several small ones
DECK_SAMPLES = 40
AGREEMENT = 0.30


class StageError(RuntimeError):
    pass


def _instances(name, count, drain, gate, source, bulk, device, w_um, l_um, extra=""):
    return [f"X{name}_{k} {drain} {gate} {source} {bulk} {device} w={w_um:g}u l={l_um:g}u ng=1 m=1{extra}"
            for k in range(1, count + 1)]


def _device(summary, name):
    try:
        row = summary["devices"][name]
        return row["device"], row["w_um"] / row["instances"], row["l_um"], row["instances"]
    except (KeyError, TypeError, ZeroDivisionError):
        raise StageError(f"the sizing has no usable entry for {name}") from None


def quartered(summary):
    """The same sizing with each pair unit's W and L halved."""
    copy = {**summary, "devices": dict(summary["devices"])}
    for name, row in summary["devices"].items():
        if row.get("role") == "pair":
            copy["devices"][name] = {**row, "w_um": row["w_um"] / 2, "l_um": row["l_um"] / 2}
    return copy


def deck(summary, samples, seed, corner=None, temp=None, vin=None, mismatch=True):
    """The Monte Carlo deck: a stage1 subcircuit and one copy of it per sample.

    The kit's mismatch models draw every instance afresh, so one run gives every
    sample. Each copy's output n1 is held at its mirror's diode voltage by a unity
    buffer, and the buffer's current over the stage's transconductance, from a
    1 mV step of the input, is the copy's input error.

    By default it runs at the sizing's offset corner and typical supply; a headroom
    check runs the same deck at another corner, supply and without mismatch.
    """
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise StageError(f"samples must be a positive whole number, got {samples!r}")
    try:
        vin = float(summary["vin_typical_v"] if vin is None else vin)
        vref = float(summary["vref_v"])
        vcn = float(summary["vcn_v"])
        temp = float(summary["offset_temp"] if temp is None else temp)
        corner = summary["offset_corner"] if corner is None else corner
        tail = summary["devices"]["M1"]["id_a"]
        sink = summary["devices"]["M4"]["id_a"]
    except (KeyError, TypeError, ValueError):
        raise StageError("the sizing lacks the supply, bias or corner entries the bench needs") from None

    library = spice.models_dir() / "cornerMOShv.lib"
    lines = [
        f"* first stage, {samples} copies, seed {seed}: written by amatchsizer.stage1",
        f".lib {library} mos_{corner}{'_mismatch' if mismatch else ''}",
        f".option seed={seed}",
        f".temp {temp:g}",
        "",
        ".subckt stage1 vin inp vref n1 nd vbn vcn",
        f"I1 vin tail {tail:g}",
    ]
    pins = {"M2": ("fa", "inp", "tail", "tail"), "M3": ("fb", "vref", "tail", "tail"),
            "M4": ("fa", "vbn", "0", "0"), "M5": ("fb", "vbn", "0", "0"),
            "M6": ("nd", "vcn", "fa", "0"), "M7": ("n1", "vcn", "fb", "0"),
            "M8": ("nd", "nd", "vin", "vin"), "M9": ("n1", "nd", "vin", "vin")}
    for name, (drain, gate, source, bulk) in pins.items():
        device, unit_w, l_um, count = _device(summary, name)
        lines += _instances(name, count, drain, gate, source, bulk, device, unit_w, l_um)
    lines += [
        ".ends stage1",
        "",
        f"Vin vin 0 {vin:g}",
        f"Vref vref 0 {vref:g}",
        "Vstep inp vref 0",
        f"Vcn vcn 0 {vcn:.4f}",
        f"Ibn vin vbn {sink:g}",
    ]
    # the sinks' bias copies one sink without mismatch, so every sample sees the same gate
    device, unit_w, l_um, count = _device(summary, "M4")
    lines += _instances("Mbn", count, "vbn", "vbn", "0", "0", device, unit_w, l_um, " mm_ok=0")
    lines.append("")
    for k in range(1, samples + 1):
        lines += [f"Xs{k} vin inp vref n1_{k} nd_{k} vbn vcn stage1",
                  f"Vout{k} n1_{k} held{k} 0",
                  f"Ehold{k} held{k} 0 nd_{k} 0 1"]
    # the first copy's nodes for bias checks, and every held output's current
    saves = ["v(inp)", "v(vbn)", "v(xs1.tail)", "v(xs1.fa)", "v(xs1.fb)", "v(n1_1)", "v(nd_1)"]
    saves += [f"i(vout{k})" for k in range(1, samples + 1)]
    lines.append("")
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += ["", f".dc Vstep 0 {STEP_V:g} {STEP_V:g}", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Outcome:
    samples: int
    seed: int
    mean_v: float
    sigma_v: float
    predicted_v: float

    @property
    def ratio(self):
        return self.sigma_v / self.predicted_v

    @property
    def agrees(self):
        return abs(self.ratio - 1) <= AGREEMENT


def errors(raw, samples):
    """Input errors of every sample from a finished run, in volts."""
    values = []
    for k in range(1, samples + 1):
        current = np.asarray(raw[f"vout{k}"], dtype=float)
        if current.shape != (2,) or not np.all(np.isfinite(current)):
            raise StageError(f"sample {k}: the run holds no two finite points of i(vout{k})")
        transconductance = (current[1] - current[0]) / STEP_V
        if transconductance == 0:
            raise StageError(f"sample {k}: the input step moves no output current")
        values.append(-current[0] / transconductance)
    return np.array(values)


def judge(errors_v, predicted_v, seed):
    if errors_v.size < 2:
        raise StageError("need two or more samples")
    if not math.isfinite(predicted_v) or predicted_v <= 0:
        raise StageError(f"the predicted sigma must be positive, got {predicted_v!r}")
    return Outcome(int(errors_v.size), seed, float(np.mean(errors_v)),
                   float(np.std(errors_v, ddof=1)), float(predicted_v))


def deck_counts(samples):
    """Copies in each deck: DECK_SAMPLES each, and never a last deck of one."""
    counts = [min(DECK_SAMPLES, samples - start) for start in range(0, samples, DECK_SAMPLES)]
    if counts[-1] < 2:
        counts[-2:] = [counts[-2] - 1, 2]
    return counts


def run(summary, samples, seed, folder, case="clean", workers=None, executable=None):
    """Run one case (clean or quartered) and judge it against the sizing's prediction.

    The samples are split into decks of DECK_SAMPLES copies, and deck k takes seed + k.
    """
    if case not in ("clean", "quartered"):
        raise StageError(f"unknown case {case!r}")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise StageError(f"samples must be a whole number of two or more, got {samples!r}")
    sized = quartered(summary) if case == "quartered" else summary
    try:
        predicted = float(summary["offset"][case]["input_sigma_v"])
    except (KeyError, TypeError, ValueError):
        raise StageError(f"the sizing has no predicted input sigma for the {case} case") from None

    counts = deck_counts(samples)
    folder = Path(folder) / case

    def one(k):
        raw = spice.run(deck(sized, counts[k], seed + k), folder / f"deck{k}", "stage1", executable)
        return errors(raw, counts[k])

    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=min(workers, len(counts))) as pool:
        found = list(pool.map(one, range(len(counts))))
    return judge(np.concatenate(found), predicted, seed)


def report(outcomes):
    lines = ["| Case | Samples | Seed | Mean (mV) | Sigma (mV) | Predicted (mV) | Ratio | Within 30 % |",
             "|---|---|---|---|---|---|---|---|"]
    for case, outcome in outcomes.items():
        lines.append(f"| {case} | {outcome.samples} | {outcome.seed} | {outcome.mean_v * 1e3:.3f} | "
                     f"{outcome.sigma_v * 1e3:.3f} | {outcome.predicted_v * 1e3:.3f} | "
                     f"{outcome.ratio:.3f} | {'yes' if outcome.agrees else 'no'} |")
    return "\n".join(lines) + "\n"
