import shutil

import numpy as np
import pytest

from amatchsizer.kit import KitError
from amatchsizer.lookup import DeviceTable, Tables
from amatchsizer.tables import QUANTITIES, TableError, table_path

from conftest import CASES, TABLES, patched_copy, run_in

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_each_input_gives_the_same_point(device_tables, device):
    bias = ("tt", 27, 1.0, 1.0, 0.6)
    by_vgs = device_tables.point(device, *bias, vgs=1.0)
    by_gm_id = device_tables.point(device, *bias, gm_id=by_vgs["gm_id"])
    by_id_w = device_tables.point(device, *bias, id_w=by_vgs["id_w"])
    assert set(by_vgs) == {"vgs", *QUANTITIES}
    assert by_gm_id["vgs"] == pytest.approx(1.0, abs=1e-6)
    assert by_id_w["vgs"] == pytest.approx(1.0, abs=1e-6)
    for q in QUANTITIES:
        assert by_gm_id[q] == pytest.approx(by_vgs[q], rel=1e-5)


def test_higher_gm_id_means_lower_vgs_and_current(device_tables):
    weak = device_tables.point(NMOS, "tt", 27, 0.45, 1.0, 0.0, gm_id=20)
    strong = device_tables.point(NMOS, "tt", 27, 0.45, 1.0, 0.0, gm_id=5)
    assert weak["vgs"] < strong["vgs"]
    assert weak["id_w"] < strong["id_w"]
    assert weak["gm_id"] == pytest.approx(20, rel=1e-6)


def test_length_between_grid_values_lies_between_them(device_tables):
    table = device_tables.device(NMOS)
    short, middle, long = (table.point("tt", 27, length, 1.0, 0.0, vgs=1.2)["id_w"]
                           for length in (0.6, 0.7, 0.8))
    assert long < middle < short


def test_pmos_leakage_region_is_off_limits(device_tables):
    # gate-induced drain leakage makes gm negative near VGS = 0 at high VDS
    curve = device_tables.device(PMOS).curve("tt", 27, 0.4, 3.3, 1.2)
    assert curve.start > 0
    with pytest.raises(TableError, match="where ID rises with VGS"):
        curve.at(vgs=0.0)
    assert curve.at(vgs=float(curve.vgs[curve.start]))["gm_id"] > 0


@pytest.mark.parametrize("bias, given", [
    (("tt", 27, 10.0, 1.0, 0.0), {"vgs": 1.0}),
    (("tt", 27, 0.45, 3.3, 1.2), {"vgs": 3.3}),
    (("tt", 27, 0.45, 0.1, 0.0), {"vgs": 0.0}),
])
def test_edges_of_the_table_are_inside(device_tables, bias, given):
    assert device_tables.point(NMOS, *bias, **given)["id_w"] > 0


@pytest.mark.parametrize("bias, given, words", [
    (("tt", 27, 10.01, 1.0, 0.0), {"vgs": 1.0}, "L = 10.01 lies outside"),
    (("tt", 27, 0.449, 1.0, 0.0), {"vgs": 1.0}, "L = 0.449 lies outside"),
    (("tt", 27, 1.0, 3.31, 0.0), {"vgs": 1.0}, "VDS = 3.31 lies outside"),
    (("tt", 27, 1.0, 0.09, 0.0), {"vgs": 1.0}, "VDS = 0.09 lies outside"),
    (("tt", 27, 1.0, 1.0, -0.01), {"vgs": 1.0}, "VSB = -0.01 lies outside"),
    (("tt", 27, 1.0, 1.0, 1.21), {"vgs": 1.0}, "VSB = 1.21 lies outside"),
    (("tt", 25, 1.0, 1.0, 0.0), {"vgs": 1.0}, "no table at 25 C"),
    (("typical", 27, 1.0, 1.0, 0.0), {"vgs": 1.0}, "no corner 'typical'"),
    (("tt", 27, 1.0, 1.0, 0.0), {"vgs": 3.301}, "VGS = 3.301 lies outside"),
    (("tt", 27, 1.0, 1.0, 0.0), {"gm_id": 40.0}, "gm_id = 40 lies outside"),
    (("tt", 27, 1.0, 1.0, 0.0), {"gm_id": 0.1}, "gm_id = 0.1 lies outside"),
    (("tt", 27, 1.0, 1.0, 0.0), {"id_w": 1.0}, "id_w = 1 lies outside"),
    (("tt", 27, 1.0, 1.0, 0.0), {"id_w": -1e-6}, "must be positive"),
    (("tt", 27, 1.0, 1.0, 0.0), {}, "exactly one"),
    (("tt", 27, 1.0, 1.0, 0.0), {"vgs": 1.0, "gm_id": 10.0}, "exactly one"),
    (("tt", 27, 1.0, 1.0, 0.0), {"gm_id": "10"}, "finite number"),
    (("tt", 27, 1.0, 1.0, 0.0), {"vgs": float("nan")}, "finite number"),
])
def test_queries_outside_the_table_fail(device_tables, bias, given, words):
    with pytest.raises(TableError, match=words):
        device_tables.point(NMOS, *bias, **given)


def test_gm_id_just_inside_the_peak_is_found(device_tables):
    curve = device_tables.device(NMOS).curve("tt", 27, 1.0, 1.0, 0.0)
    peak = float(np.max(curve.values["gm_id"]))
    assert curve.at(gm_id=peak * 0.999)["gm_id"] == pytest.approx(peak * 0.999, rel=1e-6)
    with pytest.raises(TableError, match="lies outside"):
        curve.at(gm_id=peak * 1.001)


# ---------------------------------------------------------------- table files

def rewritten(tmp_path, device, change):
    with np.load(table_path(TABLES, device)) as data:
        stored = {key: data[key] for key in data.files}
    change(stored)
    np.savez(table_path(tmp_path, device), **stored)
    return tmp_path


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table for sg13_hv_nmos"):
        Tables(tmp_path).device(NMOS)


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASES / "garbled_table.npz", table_path(tmp_path, NMOS))
    with pytest.raises(TableError, match="not a readable table"):
        Tables(tmp_path).device(NMOS)


def test_table_without_a_quantity_fails(tmp_path):
    folder = rewritten(tmp_path, NMOS, lambda stored: stored.pop("ft"))
    with pytest.raises(TableError, match="missing ft"):
        Tables(folder).device(NMOS)


def test_table_with_a_hole_fails(tmp_path):
    def hole(stored):
        stored["cgg_w"][0, 0, 0, 0, 0, 5] = np.nan
    with pytest.raises(TableError, match="cgg_w is not finite"):
        Tables(rewritten(tmp_path, NMOS, hole)).device(NMOS)


def test_table_cut_short_fails(tmp_path):
    def cut(stored):
        stored["gm_id"] = stored["gm_id"][..., :-1]
    with pytest.raises(TableError, match="gm_id has shape"):
        Tables(rewritten(tmp_path, NMOS, cut)).device(NMOS)


def test_table_of_another_kit_fails(tmp_path):
    def other_kit(stored):
        stored["kit"] = np.array("nokit")
    with pytest.raises(TableError, match="made for kit nokit"):
        Tables(rewritten(tmp_path, NMOS, other_kit)).device(NMOS)


def test_table_of_another_device_fails(tmp_path):
    shutil.copy(table_path(TABLES, NMOS), table_path(tmp_path, PMOS))
    with pytest.raises(TableError, match="holds sg13_hv_nmos, not sg13_hv_pmos"):
        DeviceTable(table_path(tmp_path, PMOS), PMOS)


def test_unknown_device_fails(device_tables):
    with pytest.raises(KitError, match="unknown device"):
        device_tables.device("sg13_lv_nmos_nosuch")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Tables(TABLES, kit="nokit")


@pytest.mark.parametrize("device, corner, temp, l_um", [
    (NMOS, "ss", -40, 10.0), (PMOS, "ff", 120, 0.8), (PMOS, "tt", 27, 2.2),
])
def test_many_widths_at_once_match_one_at_a_time(device_tables, device, corner, temp, l_um):
    curve = device_tables.device(device).curve(corner, temp, l_um, 0.6, 0.0)
    id_w = np.geomspace(1e-10, 2e-6, 9)
    many = curve.at_id_w(id_w)
    for k, value in enumerate(id_w):
        one = curve.at(id_w=float(value))
        assert many["vgs"][k] == pytest.approx(one["vgs"], abs=1e-5)
        for q in ("gm_id", "vdsat", "cgg_w"):
            assert many[q][k] == pytest.approx(one[q], rel=1e-4)


def test_many_widths_refuse_a_value_off_the_table(device_tables):
    curve = device_tables.device(NMOS).curve("tt", 27, 1.0, 0.6, 0.0)
    low, high = curve.id_w_span()
    curve.at_id_w([low * 1.001, high * 0.999])
    for bad in ([high * 1.01], [low * 0.99], [0.0], [], [float("nan")]):
        with pytest.raises(TableError):
            curve.at_id_w(bad)


# ---------------------------------------------------------------- grid points and clamps

def test_an_on_grid_query_returns_the_stored_curve(device_tables):
    table = device_tables.device(PMOS)
    c, t, i, j, k = 2, 1, 3, 5, 1
    curve = table.curve(table.corners[c], table.temps[t], table.l_um[i], table.vds[j], table.vsb[k])
    assert np.array_equal(curve.vgs, table.vgs)
    for q in QUANTITIES:
        stored = table.data[q][c, t, i, j, k]
        assert np.array_equal(curve.values[q], np.log(stored) if q == "id_w" else stored), q

    row = curve.at(vgs=float(table.vgs[48]))
    for q in QUANTITIES:
        assert row[q] == pytest.approx(table.data[q][c, t, i, j, k, 48], rel=1e-9), q


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_a_body_bias_between_grid_values_lies_between_them(device_tables, device):
    table = device_tables.device(device)
    low, high = table.vsb[1], table.vsb[2]
    assert low < 0.4 < high
    id_w = [table.point("tt", 27, 1.0, 1.0, vsb, vgs=1.0)["id_w"] for vsb in (low, 0.4, high)]
    assert id_w[0] > id_w[1] > id_w[2]


# axis, position in the bias (corner, temp, L, VDS, VSB), value asked and the edge it goes to
OUTSIDE = [
    ("L", 2, 0.449, 0.45),
    ("L", 2, 10.01, 10.0),
    ("VDS", 3, 0.09, 0.1),
    ("VDS", 3, 3.31, 3.3),
    ("VSB", 4, -0.01, 0.0),
    ("VSB", 4, 1.21, 1.2),
]


@pytest.mark.parametrize("axis, place, asked, edge", OUTSIDE)
def test_a_bias_off_an_axis_fails_naming_the_axis_and_its_range(device_tables, axis, place, asked, edge):
    table = device_tables.device(NMOS)
    span = {"L": table.l_um, "VDS": table.vds, "VSB": table.vsb}[axis]
    bias = ["tt", 27, 1.0, 1.0, 0.0]
    bias[place] = asked
    words = f"{axis} = {asked:g} lies outside the table's {span[0]:g} to {span[-1]:g}"
    with pytest.raises(TableError, match=words):
        table.curve(*bias)
    with pytest.raises(TableError, match=words):
        device_tables.point(NMOS, *bias, vgs=1.0)


@pytest.mark.parametrize("axis, place, asked, edge", OUTSIDE)
def test_a_clamped_bias_is_read_at_the_edge_and_reported(device_tables, axis, place, asked, edge):
    table = device_tables.device(NMOS)
    bias = ["tt", 27, 1.0, 1.0, 0.0]
    at_edge = list(bias)
    bias[place], at_edge[place] = asked, edge
    clamped = table.curve(*bias, clamp=True)
    assert clamped.clamped == [(axis, asked, edge)]
    reference = table.curve(*at_edge)
    assert reference.clamped == []
    for q in QUANTITIES:
        assert np.array_equal(clamped.values[q], reference.values[q]), q

    row = device_tables.point(NMOS, *bias, clamp=True, vgs=1.0)
    assert row["clamped"] == ((axis, asked, edge),)
    assert row["id_w"] == device_tables.point(NMOS, *at_edge, vgs=1.0)["id_w"]


def test_every_clamped_axis_is_reported(device_tables):
    row = device_tables.point(PMOS, "ss", 120, 12.0, 3.5, -0.2, clamp=True, vgs=1.5)
    assert row["clamped"] == (("L", 12.0, 10.0), ("VDS", 3.5, 3.3), ("VSB", -0.2, 0.0))


def test_only_a_clamped_query_carries_the_clamped_key(device_tables):
    bias = ("tt", 27, 1.1, 1.2, 0.4)
    assert device_tables.point(NMOS, *bias, clamp=True, vgs=1.0)["clamped"] == ()
    plain = device_tables.point(NMOS, *bias, vgs=1.0)
    assert "clamped" not in plain
    assert set(plain) == {"vgs", *QUANTITIES}


# ---------------------------------------------------------------- planted bug

def patched_check(tmp_path, patch, cases):
    """Check the real tables through a patched copy of the package."""
    copy = patched_copy(tmp_path, patch)
    return run_in(copy, [
        "import sys",
        "from amatchsizer import devicecheck",
        "from amatchsizer.lookup import Tables",
        f"cases = devicecheck.load_cases({str(cases)!r})",
        f"results = devicecheck.run(cases, Tables({str(TABLES)!r}), 'check')",
        "print(devicecheck.report(results))",
        "sys.exit(0 if all(r.passed for r in results) else 1)",
    ])


def test_capacitances_weighted_in_log_length_are_caught(tmp_path):
    result = patched_check(tmp_path, "lookup_caps_in_log_l.patch", CASES / "table_points_off_grid.toml")
    assert result.returncode == 1, result.stdout + result.stderr
    failed = [line.split()[:2] for line in result.stdout.splitlines() if line.endswith("FAIL")]
    assert failed
    assert {figure for _name, figure in failed} == {"cgg_w"}
