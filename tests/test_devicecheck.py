import copy
import math

import numpy as np
import pytest

from amatchsizer import __main__ as cli
from amatchsizer import devicecheck, regulator
from amatchsizer.devicecheck import (LIMIT_SETS, SIZED_FIGURES, SIZED_LIMITS, BiasPoint, CheckError, Comparison,
                                     SizedDevice)
from amatchsizer.kit import KitError
from amatchsizer.tables import TableError, table_path

from conftest import CASES, ROOT, TABLES

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"

OFF_GRID_FILE = CASES / "table_points_off_grid.toml"
POINTS = devicecheck.load_cases(CASES / "table_points.toml")
OFF_GRID = devicecheck.load_cases(OFF_GRID_FILE)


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

def inside_and_past(limit):
    """Table values 5 % inside and 5 % past a limit, above and below a direct value of 1."""
    inside = (1 + 0.95 * limit, 1 - 0.95 * limit)
    past = (1 + 1.05 * limit, 1 - 1.05 * limit)
    return inside, past


@pytest.mark.parametrize("limits, figure", [(name, figure) for name, figures in LIMIT_SETS.items()
                                            for figure in figures])
def test_each_limit_holds_just_inside_and_fails_just_past(limits, figure):
    limit = LIMIT_SETS[limits][figure]
    inside, past = inside_and_past(limit)
    for table in inside:
        assert Comparison("p", figure, table, 1.0, devicecheck.relative_error(table, 1.0), limit).passed
    for table in past:
        assert not Comparison("p", figure, table, 1.0, devicecheck.relative_error(table, 1.0), limit).passed


def test_limit_values_stand_as_specified():
    assert LIMIT_SETS["off_grid"] == {"id_w": 0.05, "gm_id": 0.03, "gm_gds": 0.10, "cgg_w": 0.03}
    assert LIMIT_SETS["grid"]["ft"] == 0.05 and LIMIT_SETS["grid"]["ft_cgg"] == 0.01


@pytest.mark.parametrize("table, grid, off_grid", [(1.05, False, True), (0.95, False, True),
                                                   (1.11, False, False), (0.89, False, False)])
def test_a_point_is_held_to_its_own_set_of_limits(table, grid, off_grid):
    bias = dict(name="p", device=NMOS, corner="tt", temp=27.0, l_um=1.1, vgs=0.8, vds=1.2, vsb=0.4,
                figures=("gm_gds",))
    for limits, expected in (("grid", grid), ("off_grid", off_grid)):
        point = BiasPoint(limits=limits, **bias)
        (result,) = devicecheck.compare(point, {"gm_gds": table}, {"gm_gds": 1.0})
        assert result.limit == LIMIT_SETS[limits]["gm_gds"]
        assert result.passed == expected, limits


def test_ft_cgg_is_taken_against_its_own_row():
    point = BiasPoint(name="p", device=NMOS, corner="tt", temp=27.0, l_um=0.45, vgs=1.2, vds=1.0, vsb=0.0,
                      figures=("ft_cgg",))
    row = {"gm_id": 5.0, "id_w": 2e-5, "cgg_w": 5e-15 / (2 * math.pi)}
    for ft_cgg, passed in ((2e10 * 1.009, True), (2e10 * 0.991, True), (2e10 * 1.011, False), (2e10 * 0.989, False)):
        (result,) = devicecheck.compare(point, {**row, "ft_cgg": ft_cgg}, {})
        assert result.direct == pytest.approx(2e10)
        assert result.passed == passed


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
    ("table_points_unknown_limits.toml", CheckError, "limits must be one of grid, off_grid, got 'loose'"),
    ("table_points_limits_list.toml", CheckError, "limits must be one of"),
    ("table_points_off_grid_cgd.toml", CheckError, "figures must be taken from id_w, gm_id, gm_gds, cgg_w"),
    ("table_points_grid_id_w.toml", CheckError, "figures must be taken from gm_id, gm_gds, cgg_w"),
    ("table_points_off_grid_garbled.toml", CheckError, "not valid TOML"),
    ("no_such_points_off_grid.toml", CheckError, "cannot read"),
])
def test_bad_case_files_fail(case, error, words):
    with pytest.raises(error, match=words):
        devicecheck.load_cases(CASES / case)


def test_each_case_file_covers_every_figure_of_its_set():
    for points, limits in ((POINTS, "grid"), (OFF_GRID, "off_grid")):
        assert {point.limits for point in points} == {limits}
        assert {figure for point in points for figure in point.figures} == set(LIMIT_SETS[limits])


def test_grid_cases_hold_both_devices_for_each_capacitance():
    for figure in ("cgg_w", "cgd_w"):
        for device in (NMOS, PMOS):
            assert sum(figure in p.figures and p.device == device for p in POINTS) >= 2


def test_point_names_are_not_shared_between_the_case_files():
    names = [point.name for point in POINTS + OFF_GRID]
    assert len(names) == len(set(names))


def test_tables_check_fails_on_a_missing_case_file(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    for device in (NMOS, PMOS):
        table_path(folder, device).symlink_to(table_path(TABLES, device))
    missing = str(CASES / "no_such_points_off_grid.toml")
    for paths in ([missing, str(OFF_GRID_FILE)], [str(OFF_GRID_FILE), missing]):
        assert cli.main(["tables-check", *paths, str(folder)]) != 0
        assert "no_such_points_off_grid.toml" in capsys.readouterr().err


# ---------------------------------------------------------------- off-grid points

def strictly_between(value, axis):
    return axis[0] < value < axis[-1] and not any(math.isclose(value, a, abs_tol=1e-9) for a in axis)


# lengths held on the grid on purpose: the pass device's and the bias core's
GRID_LENGTHS = {(PMOS, 0.45), (NMOS, 10.0)}


def test_off_grid_points_cover_both_devices_every_corner_and_temperature(table_spec):
    assert len(OFF_GRID) >= 24
    assert {p.device for p in OFF_GRID} == {NMOS, PMOS}
    assert {p.corner for p in OFF_GRID} == set(table_spec.corners)
    assert {p.temp for p in OFF_GRID} == set(table_spec.temps)


@pytest.mark.parametrize("point", OFF_GRID, ids=lambda p: p.name)
def test_off_grid_point_lies_between_grid_values(table_spec, point):
    assert strictly_between(point.vds, table_spec.vds)
    assert strictly_between(point.vsb, table_spec.vsb)
    assert 0.05 <= point.vsb <= 1.1
    lengths = table_spec.lengths[point.device]
    if (point.device, point.l_um) in GRID_LENGTHS:
        assert point.l_um in lengths
    else:
        assert strictly_between(point.l_um, lengths)


@pytest.mark.parametrize("device, l_um", sorted(GRID_LENGTHS))
def test_off_grid_points_hold_the_pass_device_and_the_bias_core_just_above_zero_vsb(device, l_um):
    assert any(p.device == device and p.l_um == l_um and 0.06 <= p.vsb <= 0.09 for p in OFF_GRID)


def test_off_grid_points_ask_for_exactly_the_off_grid_figures():
    for point in OFF_GRID:
        assert sorted(point.figures) == sorted(("id_w", "gm_id", "gm_gds", "cgg_w")), point.name
        assert not point.misses


def test_off_grid_file_names_its_generator():
    first = OFF_GRID_FILE.read_text().splitlines()[0]
    generator = "studies/offgrid_points/choose_points.py"
    assert first.startswith(f"# written by {generator}")
    assert (ROOT / generator).is_file()


# ---------------------------------------------------------------- second simulations

@pytest.fixture(scope="module")
def second_simulations(device_tables, tmp_path_factory):
    results = devicecheck.run(POINTS + OFF_GRID, device_tables, tmp_path_factory.mktemp("check"))
    return {(r.point, r.figure): r for r in results}


def listed(point, figure):
    case = (point.name, figure)
    if figure in point.misses:
        return pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=point.reason))
    return case


def check_agreement(result):
    assert result.agrees, (f"{result.point} {result.figure}: table {result.table:.5g}, "
                           f"direct {result.direct:.5g}, {100 * result.error:.2f} % against "
                           f"{100 * result.limit:.1f} %")


@pytest.mark.parametrize("name, figure", [listed(p, f) for p in POINTS for f in p.figures])
def test_table_agrees_with_a_fresh_simulation(second_simulations, name, figure):
    check_agreement(second_simulations[(name, figure)])


@pytest.mark.parametrize("name, figure", [listed(p, f) for p in OFF_GRID for f in p.figures])
def test_table_agrees_between_grid_values_with_a_fresh_simulation(second_simulations, name, figure):
    result = second_simulations[(name, figure)]
    assert result.limit == LIMIT_SETS["off_grid"][figure]
    check_agreement(result)


# ---------------------------------------------------------------- sized devices

@pytest.mark.variant
def test_sized_devices_are_every_mos_device_with_an_operating_point(sizing_summary):
    summary = sizing_summary["regulator"]
    found = {d.point.name: d for d in devicecheck.sized_devices(summary, "tt", 27.0)}
    mos = {name for name, size in summary["devices"].items() if size["device"] in (NMOS, PMOS)}
    assert set(found) == set(summary["typical"]["devices"]) | {"MP@10mA"}
    assert set(summary["typical"]["devices"]) == mos - set(regulator.SWITCHES)


def test_a_sized_device_is_run_at_one_unit_and_its_own_bias(sizing_summary):
    summary = sizing_summary["regulator"]
    found = {d.point.name: d for d in devicecheck.sized_devices(summary, "tt", 27.0)}
    full = next(r for r in summary["limits"] if r["corner"] == "tt" and r["temp"] == 27.0
                and r["vin"] == summary["typical"]["vin_v"])["devices"]["full"]["MP"]
    for name, row in [*summary["typical"]["devices"].items(), ("MP@10mA", full)]:
        sized, size = found[name], summary["devices"][name.split("@")[0]]
        assert sized.w_um == pytest.approx(size["w_um"] / size["instances"]), name
        assert sized.ng == size.get("ng", 1)
        assert (sized.point.device, sized.point.l_um) == (size["device"], size["l_um"])
        assert (sized.point.vgs, sized.point.vds, sized.point.vsb) == (row["vgs_v"], row["vds_v"], row["vsb_v"])
        assert (sized.point.corner, sized.point.temp) == ("tt", 27.0)
    assert found["MP@10mA"].point.vgs > found["MP"].point.vgs


def without_gate_voltage(summary):
    del summary["typical"]["devices"]["M14"]["vgs_v"]


def without_size(summary):
    del summary["devices"]["M14"]


def with_text_for_vsb(summary):
    summary["typical"]["devices"]["M6"]["vsb_v"] = "0.35"


def with_nan_for_vds(summary):
    summary["typical"]["devices"]["M6"]["vds_v"] = math.nan


def without_full_load_gate_voltage(summary):
    for row in summary["limits"]:
        del row["devices"]["full"]["MP"]["vgs_v"]


@pytest.mark.parametrize("edit, words", [
    (without_gate_voltage, "M14: the sizing gives no vgs_v"),
    (without_size, "operating point for M14 but no size"),
    (with_text_for_vsb, "M6: the sizing gives no vsb_v"),
    (with_nan_for_vds, "M6: the sizing gives no vds_v"),
    (without_full_load_gate_voltage, "MP@10mA: the sizing gives no vgs_v"),
])
def test_a_broken_sizing_summary_fails(sizing_summary, edit, words):
    summary = copy.deepcopy(sizing_summary["regulator"])
    edit(summary)
    with pytest.raises(CheckError, match=words):
        devicecheck.sized_devices(summary, "tt", 27.0)


def test_sized_devices_at_a_corner_without_a_full_load_point_fail(sizing_summary):
    with pytest.raises(CheckError, match="no full-load point at tt, 25 C"):
        devicecheck.sized_devices(sizing_summary["regulator"], "tt", 25.0)


@pytest.mark.parametrize("figure", sorted(SIZED_LIMITS))
def test_each_sized_limit_holds_just_inside_and_fails_just_past(figure):
    limit = SIZED_LIMITS[figure]
    assert limit == 0.10
    inside, past = inside_and_past(limit)
    for table in inside:
        assert Comparison("M1", figure, table, 1.0, devicecheck.relative_error(table, 1.0), limit).passed
    for table in past:
        assert not Comparison("M1", figure, table, 1.0, devicecheck.relative_error(table, 1.0), limit).passed


# M6 as sized with the cascode at L = 1 um, at tt, 27 C and the typical supply
OLD_CASCODE = SizedDevice(BiasPoint(name="M6", device=NMOS, corner="tt", temp=27.0, l_um=1.0, vgs=0.8299,
                                    vds=1.144, vsb=0.350, figures=SIZED_FIGURES), 2.04, 1)


@pytest.fixture(scope="module")
def old_cascode(device_tables, tmp_path_factory):
    """The old cascode checked as it stands and with its ID/W miss listed."""
    folder = tmp_path_factory.mktemp("old_cascode")
    return {listed: {r.figure: r for r in devicecheck.check_sized([OLD_CASCODE], device_tables, folder, listed)}
            for listed in ((), (("M6", "id_w"),))}


def test_the_old_cascode_size_misses_in_id_w(old_cascode):
    results = old_cascode[()]
    assert results["id_w"].error == pytest.approx(0.136, abs=0.005)
    assert not results["id_w"].passed
    assert results["gm_id"].passed


def test_cgg_w_of_a_sized_device_is_printed_only(old_cascode):
    cgg = old_cascode[()]["cgg_w"]
    assert math.isinf(cgg.limit) and cgg.passed
    assert cgg.error > LIMIT_SETS["off_grid"]["cgg_w"]


def test_a_listed_sized_miss_passes_while_it_misses(old_cascode):
    result = old_cascode[(("M6", "id_w"),)]["id_w"]
    assert result.passed and result.verdict == "listed miss"


def test_sized_report_marks_a_listed_miss(old_cascode):
    listed = [("M6", "id_w", 13.6)]
    text = devicecheck.sized_report([OLD_CASCODE], list(old_cascode[(("M6", "id_w"),)].values()), listed)
    line = next(line for line in text.splitlines() if "| id_w |" in line)
    assert "listed miss (listed at 13.6 %)" in line
    assert text.rstrip().endswith("1 devices, 0 failed")

    text = devicecheck.sized_report([OLD_CASCODE], list(old_cascode[()].values()))
    line = next(line for line in text.splitlines() if "| id_w |" in line)
    assert "| FAIL |" in line and "listed at" not in line
    assert "| printed |" in next(line for line in text.splitlines() if "| cgg_w |" in line)
    assert text.rstrip().endswith("1 devices, 1 failed")


def test_a_listed_sized_miss_that_no_longer_misses_fails(sizing_summary, device_tables, tmp_path):
    devices = devicecheck.sized_devices(sizing_summary["regulator"], "tt", 27.0)
    first = [d for d in devices if d.point.name == "M1"]
    results = {r.figure: r for r in devicecheck.check_sized(first, device_tables, tmp_path, {("M1", "id_w")})}
    assert results["id_w"].agrees
    assert not results["id_w"].passed
    assert results["id_w"].verdict.startswith("FAIL")


def test_a_sized_device_off_the_tables_fails(device_tables, tmp_path):
    point = BiasPoint(name="M6", device=NMOS, corner="tt", temp=27.0, l_um=1.0, vgs=0.83, vds=3.5, vsb=0.35,
                      figures=SIZED_FIGURES)
    with pytest.raises(TableError, match="VDS = 3.5 lies outside"):
        devicecheck.check_sized([SizedDevice(point, 2.04, 1)], device_tables, tmp_path)


def test_every_sized_device_agrees_with_its_direct_run(sizing_summary, device_tables, tmp_path):
    listed = regulator.load(ROOT / "designs" / "ldo.toml").device_misses
    devices = devicecheck.sized_devices(sizing_summary["regulator"], "tt", 27.0)
    results = devicecheck.check_sized(devices, device_tables, tmp_path, {(name, figure) for name, figure, _ in listed})
    failed = [f"{r.point} {r.figure} {100 * r.error:.1f} %" for r in results if not r.passed]
    assert not failed
