import json
import os
import subprocess
import sys

import numpy as np
import pytest

from amatchsizer import spice, stage1
from amatchsizer.lookup import Tables
from amatchsizer.stage1 import StageError

from conftest import CASES, ROOT, TABLES

SAMPLES = 40


# ---------------------------------------------------------------- the second simulation

@pytest.mark.parametrize("case", ["clean", "quartered"])
def test_monte_carlo_agrees_with_the_predicted_input_sigma(sizing_summary, tmp_path, case):
    outcome = stage1.run(sizing_summary, SAMPLES, 1, tmp_path, case)
    print(stage1.report({case: outcome}))
    assert outcome.samples == SAMPLES
    assert outcome.agrees, f"{case}: measured/predicted = {outcome.ratio:.3f}"


def test_a_sizer_that_counts_one_device_per_pair_is_caught(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    subprocess.run(["cp", "-r", str(ROOT / "amatchsizer"), str(ROOT / "designs"), str(ROOT / "signoff"), str(copy)],
                   check=True)
    patch = ROOT / "tests" / "faults" / "sizing_one_device_per_pair.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    sized = subprocess.run(
        [sys.executable, "-m", "amatchsizer", "sizing", "designs/ldo.toml", str(TABLES), "out"],
        cwd=copy, capture_output=True, text=True,
        env={"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"], "PYTHONPATH": str(copy)})
    assert sized.returncode == 0, sized.stderr
    summary = json.loads((copy / "out" / "sizing.json").read_text())

    outcome = stage1.run(summary, SAMPLES, 1, tmp_path / "mc")
    assert not outcome.agrees
    assert outcome.ratio > 1.3


def test_pair_bias_at_the_headroom_corner_matches_the_tables(sizing_summary, device_tables, tmp_path):
    """Second simulation of the headroom figures: ss, -40 C, VIN = 1.8 V, no mismatch."""
    deck = stage1.deck(sizing_summary, 1, 1, corner="ss", temp=-40, vin=1.8, mismatch=False)
    raw = spice.run(deck, tmp_path, "headroom")
    m2 = sizing_summary["devices"]["M2"]
    # the sizer looks the pair up at the VSD its design file gives
    table = device_tables.point("sg13_hv_pmos", "ss", -40, m2["l_um"], 0.6, 0.0,
                                id_w=m2["id_a"] / m2["w_um"])
    source = float(raw["xs1.tail"][0])
    assert source - 0.6 == pytest.approx(table["vgs"], abs=0.02)
    # what the tail has left, which the sizer holds above its own saturation voltage
    assert 1.8 - source == pytest.approx(1.8 - 0.6 - table["vgs"], abs=0.02)
    assert 1.8 - source > 0.3


# ---------------------------------------------------------------- judging

@pytest.mark.parametrize("ratio, agrees", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_agreement_holds_to_thirty_percent_either_side(ratio, agrees):
    errors = np.array([-1.0, 1.0]) * ratio * 1e-3 / np.sqrt(2)
    outcome = stage1.judge(errors, 1e-3, 1)
    assert outcome.ratio == pytest.approx(ratio)
    assert outcome.agrees == agrees


@pytest.mark.parametrize("errors, predicted, words", [
    (np.array([1e-3]), 1e-3, "two or more"),
    (np.array([1e-3, -1e-3]), 0.0, "must be positive"),
    (np.array([1e-3, -1e-3]), float("nan"), "must be positive"),
])
def test_judge_refuses_too_few_samples_or_a_bad_prediction(errors, predicted, words):
    with pytest.raises(StageError, match=words):
        stage1.judge(errors, predicted, 1)


class FakeRaw:
    def __init__(self, traces):
        self.traces = traces

    def __getitem__(self, name):
        if name not in self.traces:
            raise spice.SpiceError(f"no vector {name}")
        return self.traces[name]


def test_errors_are_the_held_current_over_the_step_transconductance():
    # 2 uA out at the bias point, 4 nA more for the 1 mV step: the input is 0.5 V off
    raw = FakeRaw({"vout1": [2e-6, 2.004e-6], "vout2": [-1e-9, 1e-9]})
    assert list(stage1.errors(raw, 2)) == pytest.approx([-0.5, 5e-4])


@pytest.mark.parametrize("traces, words", [
    ({"vout1": [1e-9]}, "no two finite points"),
    ({"vout1": [1e-9, float("nan")]}, "no two finite points"),
    ({"vout1": [1e-9, 1e-9]}, "moves no output current"),
    ({}, "no vector vout1"),
])
def test_garbled_runs_fail(traces, words):
    with pytest.raises((StageError, spice.SpiceError), match=words):
        stage1.errors(FakeRaw(traces), 1)


def test_deck_refuses_a_sizing_without_a_device(sizing_summary):
    broken = {**sizing_summary, "devices": {k: v for k, v in sizing_summary["devices"].items()
                                            if k != "M7"}}
    with pytest.raises(StageError, match="no usable entry for M7"):
        stage1.deck(broken, 2, 1)


@pytest.mark.parametrize("samples", [0, 1.5, True])
def test_run_refuses_a_bad_sample_count(sizing_summary, tmp_path, samples):
    with pytest.raises(StageError, match="samples"):
        stage1.run(sizing_summary, samples, 1, tmp_path)


def test_a_failing_ngspice_fails_the_run(sizing_summary, tmp_path):
    with pytest.raises(spice.SpiceError, match="ended with code 1"):
        stage1.run(sizing_summary, 2, 1, tmp_path, executable=str(CASES / "ngspice_exits_1.sh"))


def test_quartering_halves_only_the_pair(sizing_summary):
    quartered = stage1.quartered(sizing_summary)
    for name, row in sizing_summary["devices"].items():
        scale = 0.5 if row["role"] == "pair" else 1.0
        assert quartered["devices"][name]["w_um"] == row["w_um"] * scale
        assert quartered["devices"][name]["l_um"] == row["l_um"] * scale


def test_deck_holds_one_copy_per_sample(sizing_summary):
    text = stage1.deck(sizing_summary, 3, 7)
    assert ".option seed=7" in text
    assert [line.split()[0] for line in text.splitlines() if line.startswith("Xs")] == ["Xs1", "Xs2", "Xs3"]
    assert "mos_tt_mismatch" in text


@pytest.mark.parametrize("samples, counts", [
    (300, [40] * 7 + [20]), (40, [40]), (41, [39, 2]), (81, [40, 39, 2]), (2, [2]),
])
def test_samples_are_split_into_decks(samples, counts):
    assert stage1.deck_counts(samples) == counts
