import math

import numpy as np
import pytest

from amatchsizer import devicecheck
from amatchsizer.devicecheck import LIMITS, CheckError, Comparison
from amatchsizer.kit import KitError

from conftest import CASES, TABLES

POINTS = devicecheck.load_cases(CASES / "table_points.toml")


# ---------------------------------------------------------------- measurements

def test_unity_crossing_of_a_first_order_gain():
    frequency = np.logspace(6, 12, 301)
    assert devicecheck.unity_crossing(frequency, 1e10 / frequency) == pytest.approx(1e10, rel=1e-9)


def test_unity_crossing_takes_the_first_fall_through_one():
    frequency = np.array([1e6, 1e7, 1e8, 1e9, 1e10])
    early = np.array([10.0, 1.0, 0.1, 2.0, 0.5])
    late = np.array([10.0, 2.0, 0.5, 1.0, 0.1])
    assert devicecheck.unity_crossing(frequency, early) == pytest.approx(1e7)
    assert devicecheck.unity_crossing(frequency, late) == pytest.approx(10 ** 7.5)


@pytest.mark.parametrize("frequency, gain, words", [
    ([1e6, 1e7], [0.9, 0.1], "not above 1"),
    ([1e6, 1e7], [5.0, 2.0], "stays above 1"),
    ([1e7, 1e6], [5.0, 0.5], "rising"),
    ([1e6, 1e7, 1e8], [5.0, 0.5], "same length"),
    ([1e6, 1e7], [5.0, math.nan], "not finite"),
    ([1e6], [5.0], "same length"),
])
def test_bad_sweeps_fail(frequency, gain, words):
    with pytest.raises(CheckError, match=words):
        devicecheck.unity_crossing(frequency, gain)


def test_capacitance_from_gate_current():
    f, c = 1e6, 20e-15
    driven = -1j * 2 * math.pi * f * c
    assert devicecheck.capacitance(f, driven, -1) == pytest.approx(c)
    assert devicecheck.capacitance(f, -driven, +1) == pytest.approx(c)
    with pytest.raises(CheckError, match="not positive"):
        devicecheck.capacitance(f, driven, +1)
    with pytest.raises(CheckError, match="not finite"):
        devicecheck.capacitance(f, complex(math.nan, 0), -1)


# ---------------------------------------------------------------- limits

@pytest.mark.parametrize("figure", sorted(LIMITS))
def test_each_limit_holds_just_inside_and_fails_just_past(figure):
    limit = LIMITS[figure]
    for table in (1 + 0.95 * limit, 1 - 0.95 * limit):
        assert Comparison("p", figure, table, 1.0, devicecheck.relative_error(table, 1.0), limit).passed
    for table in (1 + 1.05 * limit, 1 - 1.05 * limit):
        assert not Comparison("p", figure, table, 1.0, devicecheck.relative_error(table, 1.0), limit).passed


def test_relative_error_is_taken_against_the_direct_value():
    assert devicecheck.relative_error(2.0, 1.0) == pytest.approx(1.0)
    assert devicecheck.relative_error(1.0, 2.0) == pytest.approx(0.5)
    with pytest.raises(CheckError):
        devicecheck.relative_error(1.0, 0.0)
    with pytest.raises(CheckError):
        devicecheck.relative_error(math.inf, 1.0)


def test_a_listed_miss_must_still_miss():
    missing = Comparison("p", "ft", 1.10, 1.0, 0.10, 0.05, listed=True)
    mended = Comparison("p", "ft", 1.01, 1.0, 0.01, 0.05, listed=True)
    assert missing.passed and missing.verdict == "listed miss"
    assert not mended.passed and mended.verdict.startswith("FAIL")
    text = devicecheck.report([missing, mended])
    assert "0 of 2 figures agree, 1 listed misses, 1 failed" in text


# ---------------------------------------------------------------- case files

@pytest.mark.parametrize("case, error, words", [
    ("table_points_garbled.toml", CheckError, "not valid TOML"),
    ("table_points_nokit.toml", KitError, "unknown kit 'nokit'"),
    ("table_points_unknown_figure.toml", CheckError, "figures must be taken from"),
    ("table_points_bare_miss.toml", CheckError, "needs a reason"),
    ("table_points_no_vds.toml", CheckError, "vds must be a number"),
    ("no_such_points.toml", CheckError, "cannot read"),
])
def test_bad_case_files_fail(case, error, words):
    with pytest.raises(error, match=words):
        devicecheck.load_cases(CASES / case)


def test_cases_cover_every_figure_and_both_devices():
    figures = {figure for point in POINTS for figure in point.figures}
    assert figures == set(LIMITS)
    for figure in ("cgg_w", "cgd_w"):
        for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
            assert sum(figure in p.figures and p.device == device for p in POINTS) >= 2


# ---------------------------------------------------------------- second simulations

@pytest.fixture(scope="module")
def second_simulations(device_tables, tmp_path_factory):
    results = devicecheck.run(POINTS, device_tables, tmp_path_factory.mktemp("check"))
    return {(r.point, r.figure): r for r in results}


def listed(point, figure):
    case = (point.name, figure)
    if figure in point.misses:
        return pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=point.reason))
    return case


@pytest.mark.parametrize("name, figure", [listed(p, f) for p in POINTS for f in p.figures])
def test_table_agrees_with_a_fresh_simulation(second_simulations, name, figure):
    result = second_simulations[(name, figure)]
    assert result.agrees, (f"{name} {figure}: table {result.table:.5g}, direct {result.direct:.5g}, "
                           f"{100 * result.error:.2f} % against {100 * result.limit:.1f} %")
