import json
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from amatchsizer import mclong, regulator
from amatchsizer.mclong import MonteCarloError

from conftest import BENCHES, NETLIST, ROOT, SIZING, patched_copy

LIMITS = ROOT / "signoff" / "ldo.limits.toml"
BENCH = BENCHES / "mc.spice"
SAMPLES = 40


def typical():
    return mclong.typical_corner(LIMITS)


# ---------------------------------------------------------------- decks

def test_header_loads_the_mismatch_sections_with_the_seed():
    text = mclong.header(typical(), 7, 1e-2)
    assert re.search(r"^\.lib \S+cornerMOShv\.lib mos_tt_mismatch$", text, re.MULTILINE)
    assert re.search(r"^\.lib \S+cornerRES\.lib res_typ_mismatch$", text, re.MULTILINE)
    assert re.search(r"^\.lib \S+cornerCAP\.lib cap_typ_mismatch$", text, re.MULTILINE)
    for line in (".option seed=7", ".temp 27", ".param vdd=2.5", ".param iload=0.01"):
        assert line in text.splitlines()


@pytest.mark.parametrize("seed", [0, -1, 1.0, True, "1"])
def test_header_refuses_a_seed_that_is_not_a_positive_whole_number(seed):
    with pytest.raises(MonteCarloError, match="seed"):
        mclong.header(typical(), seed, 0.0)


def test_figure_read_once():
    assert mclong.figure("Note: ...\nvout_mv = 1201.85\n") == 1201.85


@pytest.mark.parametrize("log, message", [
    ("no figure at all\n", "0 times"),
    ("vout_mv = 1201.8\nvout_mv = 1201.9\n", "2 times"),
    ("vout_mv = 12o1.8\n", "not a number"),
    ("vout_mv = nan\n", "not finite"),
    ("vout_mv = inf\n", "not finite"),
])
def test_figure_missing_repeated_or_garbled_fails(log, message):
    with pytest.raises(MonteCarloError, match=message):
        mclong.figure(log)


def test_typical_corner_is_the_one_at_tt():
    corner = typical()
    assert (corner.name, corner.process, corner.temp, corner.vdd) == ("typical", "tt", 27.0, 2.5)


@pytest.mark.parametrize("processes, message", [(["ss", "ff"], "0 corners"), (["tt", "tt"], "2 corners")])
def test_typical_corner_missing_or_twice_fails(tmp_path, processes, message):
    text = "".join(f'[[corner]]\nname = "c{k}"\nprocess = "{p}"\ntemp = 27\nvdd = 2.5\n\n'
                   for k, p in enumerate(processes))
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(MonteCarloError, match=message):
        mclong.typical_corner(limits)


# ---------------------------------------------------------------- the quartered pair

def made_up_summary():
    row = {"device": "sg13_hv_pmos", "w_um": 29.0, "l_um": 0.8, "instances": 4, "ng": 1}
    return {"arrays": {"pair": {"names": ["M2", "M3"]}},
            "regulator": {"devices": {"M1": {**row, "w_um": 19.2, "instances": 1}, "M2": dict(row),
                                      "M3": dict(row)}},
            "offset": {"clean": {"sigma3_v": 9e-3}, "quartered": {"sigma3_v": 16.5e-3}}}


def test_quartered_sizes_quarter_the_pair_width_alone():
    summary = made_up_summary()
    sizes = mclong.quartered_sizes(summary)
    for name in ("M2", "M3"):
        assert sizes[name] == {"device": "sg13_hv_pmos", "w_um": 7.25, "l_um": 0.8, "instances": 4, "ng": 1}
    assert sizes["M1"] == summary["regulator"]["devices"]["M1"]
    assert summary["regulator"]["devices"]["M2"]["w_um"] == 29.0


@pytest.mark.parametrize("change, message", [
    (lambda s: s["arrays"].pop("pair"), "names no input pair"),
    (lambda s: s["arrays"]["pair"].update(names=["M2"]), "two names"),
    (lambda s: s["regulator"]["devices"].pop("M3"), "no device M3"),
    (lambda s: s.pop("regulator"), "no regulator devices"),
])
def test_quartered_sizes_of_a_garbled_sizing_fail(change, message):
    summary = made_up_summary()
    change(summary)
    with pytest.raises(MonteCarloError, match=message):
        mclong.quartered_sizes(summary)


@pytest.fixture(scope="module")
def quartered(tmp_path_factory):
    if not SIZING.is_file():
        pytest.fail("make sizing must run before the tests")
    return mclong.quartered_netlist(SIZING, tmp_path_factory.mktemp("quartered"))


def units(text, name):
    return re.findall(rf"^XM{name}_\d+ .* w=(\S+) l=(\S+) ", text, re.MULTILINE | re.IGNORECASE)


def test_quartered_netlist_draws_a_quarter_of_each_pair_unit(quartered):
    clean, text = NETLIST.read_text(), quartered.read_text()
    for name in ("2", "3"):
        assert len(units(text, name)) == len(units(clean, name)) == 4
        for (w, l), (w0, l0) in zip(units(text, name), units(clean, name)):
            assert float(w.rstrip("u")) == pytest.approx(float(w0.rstrip("u")) / 4)
            assert l == l0
    rest = [line for line in text.splitlines()[1:] if not re.match(r"XM[23]_", line)]
    assert rest == [line for line in clean.splitlines()[1:] if not re.match(r"XM[23]_", line)]


def test_fault_patch_builds_the_same_netlist_as_mc_long(tmp_path, quartered):
    copy = patched_copy(tmp_path, "quarter_pair.patch")
    home = tmp_path / "home"
    home.mkdir()
    built = subprocess.run([sys.executable, "-m", "amatchsizer", "schematic", str(SIZING), "out"], cwd=copy,
                           capture_output=True, text=True,
                           env={"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"],
                                "HOME": str(home), "PYTHONPATH": str(copy)})
    assert built.returncode == 0, built.stderr
    patched = (copy / "out" / "ldo.spice").read_text().splitlines()[1:]
    assert patched == quartered.read_text().splitlines()[1:]


# ---------------------------------------------------------------- judging

def test_interval_against_the_wilson_hilferty_approximation():
    # chi-square quantile k (1 - 2/(9k) + z sqrt(2/(9k)))^3, z = 1.6449 for 5 % in each tail
    k, z = 299, 1.6449
    upper = k * (1 - 2 / (9 * k) + z * math.sqrt(2 / (9 * k))) ** 3
    lower = k * (1 - 2 / (9 * k) - z * math.sqrt(2 / (9 * k))) ** 3
    low, high = mclong.interval(3.0, 300)
    assert low == pytest.approx(3.0 * math.sqrt(k / upper), rel=1e-3)
    assert high == pytest.approx(3.0 * math.sqrt(k / lower), rel=1e-3)
    assert low < 3.0 < high


def two_point(sigma):
    return [1200.0 - sigma / math.sqrt(2), 1200.0 + sigma / math.sqrt(2)]


@pytest.mark.parametrize("ratio, agrees", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_judge_holds_the_sigma_within_ten_percent_either_way(ratio, agrees):
    outcome = mclong.judge("clean", 0.0, two_point(3.0 * ratio), 3.0)
    assert outcome.ratio == pytest.approx(ratio)
    assert outcome.agrees is agrees


@pytest.mark.parametrize("ratio, agrees", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_judge_of_the_short_run_holds_thirty_percent(ratio, agrees):
    outcome = mclong.judge("clean", 0.0, two_point(3.0 * ratio), 3.0, mclong.SHORT_AGREEMENT)
    assert outcome.agrees is agrees


@pytest.mark.parametrize("values, predicted, message", [
    ([1200.0], 3.0, "two or more"),
    ([1200.0, float("nan")], 3.0, "not finite"),
    ([1200.0, 1201.0], 0.0, "must be positive"),
    ([1200.0, 1201.0], float("nan"), "must be positive"),
])
def test_judge_of_bad_input_fails(values, predicted, message):
    with pytest.raises(MonteCarloError, match=message):
        mclong.judge("clean", 0.0, values, predicted)


def test_prediction_is_the_sizing_three_sigma_over_three():
    summary = made_up_summary()
    assert mclong.predicted_mv(summary, "clean") == pytest.approx(3.0)
    assert mclong.predicted_mv(summary, "quartered") == pytest.approx(5.5)


@pytest.mark.parametrize("change, case, message", [
    (lambda s: None, "halved", "unknown case"),
    (lambda s: s["offset"].pop("quartered"), "quartered", "no predicted"),
    (lambda s: s["offset"]["clean"].update(sigma3_v="9m"), "clean", "no predicted"),
    (lambda s: s["offset"]["clean"].update(sigma3_v=-9e-3), "clean", "must be positive"),
])
def test_prediction_missing_or_garbled_fails(change, case, message):
    summary = made_up_summary()
    change(summary)
    with pytest.raises(MonteCarloError, match=message):
        mclong.predicted_mv(summary, case)


def test_run_without_ngspice_fails(tmp_path):
    with pytest.raises(Exception, match="ngspice"):
        mclong.run(BENCH, NETLIST, typical(), 2, 0.0, tmp_path, executable=str(tmp_path / "no-ngspice"))


# ---------------------------------------------------------------- the second simulation

@pytest.fixture(scope="module")
def summary():
    if not SIZING.is_file() or not BENCH.is_file():
        pytest.fail("make sizing and make benches must run before the tests")
    return json.loads(SIZING.read_text())


@pytest.mark.parametrize("case, iload", [("clean", 0.0), ("clean", 1e-2), ("quartered", 0.0)])
def test_forty_samples_agree_with_the_prediction(summary, quartered, tmp_path, case, iload):
    netlist = quartered if case == "quartered" else NETLIST
    values = mclong.run(BENCH, netlist, typical(), SAMPLES, iload, tmp_path)
    outcome = mclong.judge(case, iload, values, mclong.predicted_mv(summary, case), mclong.SHORT_AGREEMENT)
    print(mclong.report([outcome]))
    assert len(set(np.round(values, 6))) == SAMPLES
    assert abs(outcome.mean_mv - 1200.0) < 12.0
    assert outcome.agrees, f"{case} at {iload:g} A: measured/predicted = {outcome.ratio:.3f}"
