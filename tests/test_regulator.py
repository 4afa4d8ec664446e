import math
import shutil

import pytest

from amatchsizer import dcstart, regulator, spice, topology
from amatchsizer.regulator import Regulator, RegulatorError
from amatchsizer.tables import TableError

from conftest import CASES, CELLS, DESIGN, ROOT, VARIANT, chosen_regulator, edited_copy


@pytest.fixture(scope="module")
def plan():
    return regulator.load(DESIGN)


@pytest.fixture(scope="module")
def kit():
    return regulator.passives()


@pytest.fixture(scope="module")
def sized(sizing_summary):
    return sizing_summary["regulator"]


# ---------------------------------------------------------------- budgets

@pytest.mark.parametrize("figure, sense, met", [
    (80e-6 * 1.01, "max", False), (80e-6 * 0.99, "max", True),
    (0.15 * 0.99, "min", False), (0.15 * 1.01, "min", True),
])
def test_a_budget_missed_or_met_by_one_percent(figure, sense, met):
    limit = 80e-6 if sense == "max" else 0.15
    assert regulator.budget_met(figure, limit, sense) == met


@pytest.mark.parametrize("figure, limit, sense", [
    (None, 1.0, "max"), (math.nan, 1.0, "max"), (1.0, "80", "max"), (1.0, 2.0, "most"),
])
def test_a_garbled_budget_fails(figure, limit, sense):
    with pytest.raises(RegulatorError):
        regulator.budget_met(figure, limit, sense)


def summary_with(iq_a, listed):
    return {"budgets": {"iq": {"figure": iq_a, "limit": 80e-6, "sense": "max", "at": "fast_hot 3.3 V",
                               "met": regulator.budget_met(iq_a, 80e-6, "max"), "listed": listed}}}


def test_a_missed_budget_fails_the_sizing_unless_listed():
    assert regulator.budget_faults(summary_with(81e-6, False)) == [
        "Quiescent current at zero load: 81 uA at fast_hot 3.3 V, against max 80"]
    assert regulator.budget_faults(summary_with(81e-6, True)) == []
    assert regulator.budget_faults(summary_with(79e-6, False)) == []


@pytest.mark.parametrize("margins, expected", [((0.3, 0.1), 0.1), ((0.1, 0.3), 0.1)])
def test_worst_margin_is_picked_in_either_order(margins, expected):
    grid = [{"corner": "tt", "temp": t, "vin": 1.8, "load_a": 0.0, "devices": {"M1": {"margin_v": m}}}
            for t, m in zip((27.0, 120.0), margins)]
    margin, where = regulator.worst_margin(grid, "M1")
    assert margin == expected
    assert where == f"tt {120 if margins[1] < margins[0] else 27} C 1.8 V 0 mA"


def test_worst_margin_of_a_missing_device_fails():
    with pytest.raises(RegulatorError, match="M99"):
        regulator.worst_margin([{"devices": {}}], "M99")


@pytest.mark.parametrize("margins, expected", [
    ({500: 0.10, 600: 0.16, 800: 0.30}, 600),
    ({500: 0.30, 600: 0.10, 800: 0.16}, 500),
    ({500: 0.10, 600: 0.12, 800: 0.14}, 800),
])
def test_pass_width_is_the_least_that_clears_the_floor(plan, margins, expected, monkeypatch):
    stub = Regulator.__new__(Regulator)
    stub.plan = plan.__class__(**{**plan.__dict__, "pass_w_um": tuple(sorted(margins))})
    monkeypatch.setattr(stub, "floor", lambda c, t, s, v, w: {"margin_v": margins[w]}, raising=False)
    monkeypatch.setattr(stub, "_table_points", lambda: [("tt", 27.0)], raising=False)
    assert stub._choose_pass() == expected


# ---------------------------------------------------------------- design file

def test_the_regulator_targets_load(plan):
    assert plan.ib_a == pytest.approx(2e-6)
    assert [c[0] for c in plan.corners] == ["typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
    assert plan.search["cc_pf"] == (4.5, 6.0)
    assert plan.search["feed_forward_units"] == (15, 20, 25)


@pytest.mark.parametrize("old, new, words", [
    ("[pass]", "[passage]", "no \\[pass\\]"),
    ("w_um = [500,", "w_um = [-500,", "w_um must be a list"),
    ("listed_misses = []", 'listed_misses = ["noise"]', "listed_misses"),
    ("MS5 = {w_um = 4.0, l_um = 1.0}", "MS5 = {w_um = 4.0}", "l_um"),
    ("booster_gm_id = 20.0", "booster_gm_id = 40.0", "booster_gm_id"),
    ('limits = "../signoff/ldo.limits.toml"', 'limits = "nowhere.toml"', "limits file"),
])
def test_broken_design_files_fail(tmp_path, old, new, words):
    with pytest.raises(RegulatorError, match=words):
        regulator.load(edited_copy(DESIGN, tmp_path, old, new))


def test_a_garbled_design_file_fails():
    with pytest.raises(RegulatorError):
        regulator.load(CASES / "sizing_design_garbled.toml")


# ---------------------------------------------------------------- kit passives

def kit_value(tmp_path, deck_lines, vector):
    lines = ["* kit passive", *deck_lines, ".end", ""]
    raw = spice.run("\n".join(lines), tmp_path, "passive")
    return raw[vector]


@pytest.mark.parametrize("section, temp", [("wcs", 120.0), ("bcs", -40.0)])
def test_rppd_value_against_the_kit_model(tmp_path, kit, section, temp):
    models = spice.models_dir()
    current = kit_value(tmp_path, [f".lib {models / 'cornerRES.lib'} res_{section}", f".temp {temp:g}",
                                   "V1 a 0 0.1", "XR a 0 0 rppd w=1u l=144.62u b=0", ".op"], "i(v1)")[0]
    assert kit.rppd_ohm(1.0, 144.62, section, temp) == pytest.approx(-0.1 / current, rel=0.002)


def test_cmim_value_against_an_ac_run_of_the_kit_model(tmp_path, kit):
    models = spice.models_dir()
    current = kit_value(tmp_path, [f".lib {models / 'cornerCAP.lib'} cap_wcs", "V1 a 0 dc 0 ac 1",
                                   "XC a 0 cap_cmim w=36.19u l=36.19u", ".ac lin 1 1meg 1meg"], "i(v1)")[0]
    assert kit.cmim_f(36.19, 36.19, "wcs") == pytest.approx(abs(current.imag) / (2 * math.pi * 1e6), rel=0.005)


@pytest.mark.parametrize("w_um, l_um", [(1.5, 697.57), (4.0, 20.0)])
def test_rppd_end_capacitance_against_an_ac_run_of_the_kit_model(tmp_path, kit, w_um, l_um):
    """The far end and the body grounded, so the source sees the near end's capacitance."""
    models = spice.models_dir()
    current = kit_value(tmp_path, [f".lib {models / 'cornerRES.lib'} res_typ", "V1 a 0 dc 0.6 ac 1",
                                   f"XR a 0 0 rppd w={w_um}u l={l_um}u b=0", ".ac lin 1 1k 1k"], "i(v1)")[0]
    assert kit.rppd_end_f(w_um, l_um) == pytest.approx(abs(current.imag) / (2 * math.pi * 1e3), rel=0.005)


def test_a_kit_rppd_without_its_body_capacitance_fails(tmp_path):
    models = spice.models_dir()
    for name in ("cornerRES.lib", "capacitors_mod.lib", "cornerCAP.lib"):
        shutil.copy(models / name, tmp_path / name)
    (tmp_path / "resistors_mod.lib").write_text((models / "resistors_mod.lib").read_text().replace("+cpx=", "+cpy="))
    with pytest.raises(RegulatorError, match="rppd"):
        regulator.passives(tmp_path)


def test_a_kit_without_rppd_sheet_values_fails(tmp_path):
    models = spice.models_dir()
    for name in ("resistors_mod.lib", "capacitors_mod.lib", "cornerCAP.lib"):
        shutil.copy(models / name, tmp_path / name)
    (tmp_path / "cornerRES.lib").write_text((models / "cornerRES.lib").read_text().replace("rsh_rppd", "rsh_x"))
    with pytest.raises(RegulatorError, match="rsh_rppd"):
        regulator.passives(tmp_path)


def test_a_missing_kit_file_fails(tmp_path):
    with pytest.raises(RegulatorError, match="cannot be read"):
        regulator.passives(tmp_path)


# ---------------------------------------------------------------- the sized regulator

@pytest.mark.variant
def test_every_topology_device_is_sized(sized):
    assert set(sized["devices"]) == set(topology.DEVICES)
    assert len(topology.elements(sized["devices"])) > len(topology.DEVICES)


@pytest.mark.variant
def test_every_device_keeps_a_saturation_margin(sized):
    for name in sized["devices"]:
        if name in sized["typical"]["devices"]:
            assert regulator.worst_margin(sized["grid"], name)[0] > 0, name


@pytest.mark.variant
def test_quiescent_current_adds_up_from_its_branches(sized, sizing_summary):
    """Hand sum: 7 IB in the bias, cascode bias and first stage, the second stage's and the
    feed-forward branch's own currents, and 1.2 V over the 240 kOhm divider."""
    typical = [row for row in sized["limits"] if row["name"] == "typical" and row["vin"] == 2.5][0]
    ib = typical["ib_a"]
    zero = typical["devices"]["zero"]
    branches = sum(zero[name]["id_a"] for name in ("M10", "M12", "M17", "M20", "M21"))
    expected = 7 * ib + branches + typical["iq"]["start-up"] + 1.2 / 240e3
    assert typical["iq"]["total"] == pytest.approx(expected, rel=0.01)

    # M21 copies M20 at VOUT, M20 at its own VGS, so it carries a little more than its units
    units = sizing_summary["stability"]["choice"]["feed_forward_units"]
    assert typical["iq"]["M21"] == pytest.approx(units * typical["iq"]["M20"], rel=0.15)
    assert typical["iq"]["M21"] > units * typical["iq"]["M20"]


def test_mim_area_by_hand(sized):
    """Cm: three squares of 36.19 um at 1.5 fF/um2 and 40 aF/um of edge give 5.91 pF."""
    cm = sized["capacitors"]["CM"]
    assert cm["instances"] * (1.5e-15 * cm["side_um"] ** 2 + 40e-18 * 4 * cm["side_um"]) == \
        pytest.approx(5.91e-12, rel=0.002)
    assert sized["mim_area_um2"] == pytest.approx(sum(c["instances"] * c["side_um"] ** 2
                                                      for c in sized["capacitors"].values()))


@pytest.mark.variant
def test_floor_margin_from_its_parts(sized):
    for row in sized["floors"]:
        assert row["margin_v"] == pytest.approx(row["gate_v"] - row["floor_v"])
    worst = min(sized["floors"], key=lambda row: row["margin_v"])
    assert sized["budgets"]["floor"]["figure"] == worst["margin_v"]


@pytest.mark.variant
def test_the_budgets_hold(sized):
    assert all(row["met"] for row in sized["budgets"].values()), sized["budgets"]


# ---------------------------------------------------------------- prediction against the bench

@pytest.fixture(scope="module")
def typical_bench():
    """The dc bench on the committed schematic at the typical corner and its own 2.5 V."""
    import subprocess

    run = subprocess.run(["signoff", "sim", "signoff/ldo.toml", "dc", "-D", f"variant={VARIANT}", "--schematic",
                          "--corner", "typical", "--at", "vdd=2.5"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    lines = [line for line in run.stdout.splitlines() if line.startswith("dc typical vdd=2.5:")]
    assert len(lines) == 1, run.stdout[-2000:]
    figures = dict(item.split("=") for item in lines[0].split(": ", 1)[1].split(", "))
    return {name: float(value) for name, value in figures.items()}


def test_predicted_output_and_quiescent_current_against_the_dc_bench(sized, typical_bench):
    assert typical_bench["vout"] == pytest.approx(sized["typical"]["vout_v"], abs=0.005)
    assert typical_bench["iq_ua"] * 1e-6 == pytest.approx(sized["typical"]["iq_a"], rel=0.03)
    assert typical_bench["gate_10ma_v"] == pytest.approx(sized["typical"]["gate_full_v"], rel=0.03)


@pytest.mark.variant
def test_predicted_bias_current_against_ngspice_at_the_typical_corner(sized, kit, tmp_path):
    """IB is v(nr) over RB at the typical corner and 2.5 V, zero load."""
    corner = dcstart.corners(ROOT / "signoff" / "ldo.limits.toml")[0]
    deck = dcstart.deck(CELLS / "ldo.spice", corner, 2.5, False)
    deck = deck.replace(".save v(vout)", ".save v(x1.nr) v(vout)")
    raw = spice.run(deck, tmp_path, "bias", init=(dcstart.OPTRAN,))
    core = sized["devices"]["RB"]
    ib = float(raw["v(x1.nr)"][-1]) / kit.rppd_ohm(core["w_um"], core["l_um"], corner.res, corner.temp)
    assert ib == pytest.approx(sized["typical"]["ib_a"], rel=0.03)


@pytest.mark.variant
def test_predicted_full_load_gate_against_ngspice(sized, tmp_path):
    corner = dcstart.corners(ROOT / "signoff" / "ldo.limits.toml")[0]
    deck = dcstart.deck(CELLS / "ldo.spice", corner, 2.5, False, load_a=0.01)
    raw = spice.run(deck, tmp_path, "gate", init=(dcstart.OPTRAN,))
    assert float(raw["v(pg)"][-1]) == pytest.approx(sized["typical"]["gate_full_v"], abs=0.05)


@pytest.mark.variant
def test_second_stage_operating_point_against_ngspice(sized, kit, tmp_path):
    """At slow_hot, 1.8 V and 10 mA: IB, M10's gm/ID, and M14's VDS and Vdsat, the tightest margin."""
    corner = next(c for c in dcstart.corners(ROOT / "signoff" / "ldo.limits.toml") if c.name == "slow_hot")
    saves = ("v(x1.nr) @n.x1.xm14.nsg13_hv_nmos[vds] @n.x1.xm14.nsg13_hv_nmos[vdss] "
             "@n.x1.xm10.nsg13_hv_pmos[gm] @n.x1.xm10.nsg13_hv_pmos[ids]")
    deck = dcstart.deck(CELLS / "ldo.spice", corner, 1.8, False, load_a=0.01)
    deck = deck.replace(".save v(vout)", f".save {saves} v(vout)")
    raw = spice.run(deck, tmp_path, "point", init=(dcstart.OPTRAN,))
    row = next(r for r in sized["limits"] if r["name"] == "slow_hot" and r["vin"] == 1.8)
    predicted = row["devices"]["full"]

    core = sized["devices"]["RB"]
    ib = float(raw["v(x1.nr)"][-1]) / kit.rppd_ohm(core["w_um"], core["l_um"], corner.res, corner.temp)
    assert ib == pytest.approx(row["ib_a"], rel=0.15)
    gm_id = float(raw["@n.x1.xm10.nsg13_hv_pmos[gm]"][-1]) / float(raw["@n.x1.xm10.nsg13_hv_pmos[ids]"][-1])
    assert gm_id == pytest.approx(predicted["M10"]["gm_id"], rel=0.1)
    assert float(raw["@n.x1.xm14.nsg13_hv_nmos[vds]"][-1]) == pytest.approx(predicted["M14"]["vds_v"], rel=0.2)
    assert float(raw["@n.x1.xm14.nsg13_hv_nmos[vdss]"][-1]) == pytest.approx(predicted["M14"]["vdsat_v"], rel=0.2)


# ---------------------------------------------------------------- listed device misses

def design_with(tmp_path, entry):
    """The design file with its limits file by absolute path and entry ahead of its first table."""
    limits = 'limits = "../signoff/ldo.limits.toml"'
    path = edited_copy(DESIGN, tmp_path, limits, f'limits = "{ROOT / "signoff" / "ldo.limits.toml"}"')
    return edited_copy(path, tmp_path, "\n[variants.base]\n", f"\n{entry}\n[variants.base]\n")


def test_the_design_lists_no_device_miss_unless_it_says_so(plan, tmp_path):
    assert plan.device_misses == ()
    entry = '[[listed_device_miss]]\ndevice = "M6"\nfigure = "id_w"\nerror_pct = 13.6\n'
    assert regulator.load(design_with(tmp_path, entry)).device_misses == (("M6", "id_w", 13.6),)


@pytest.mark.parametrize("entry, words", [
    ('[[listed_device_miss]]\ndevice = "M6"\nfigure = "vth"\nerror_pct = 13.6\n', "a figure, id_w or gm_id"),
    ('[[listed_device_miss]]\nfigure = "id_w"\nerror_pct = 13.6\n', "needs a device"),
    ('[[listed_device_miss]]\ndevice = 6\nfigure = "id_w"\nerror_pct = 13.6\n', "needs a device"),
    ('[[listed_device_miss]]\ndevice = "M6"\nfigure = "id_w"\nerror_pct = "13.6"\n', "error_pct must be a number"),
    ('[[listed_device_miss]]\ndevice = "M6"\nfigure = "id_w"\n', "error_pct must be a number"),
    ('[[listed_device_miss]]\ndevice = "M6"\nfigure = "id_w"\nerror_pct = -13.6\n', "error_pct must be a number"),
    ('[listed_device_miss]\ndevice = "M6"\nfigure = "id_w"\nerror_pct = 13.6\n', "listed_device_miss"),
    ('listed_device_miss = "M6"\n', "listed_device_miss"),
    ('listed_device_miss = 3\n', "listed_device_miss"),
])
def test_a_garbled_listed_device_miss_fails(tmp_path, entry, words):
    with pytest.raises(RegulatorError, match=words):
        regulator.load(design_with(tmp_path, entry))


# ---------------------------------------------------------------- lookups at the edge of the tables

@pytest.fixture(scope="module")
def resized(sizing_summary, device_tables):
    """The regulator sized afresh at the stability sizing's choice around the sized first stage."""
    return chosen_regulator(sizing_summary, device_tables)


def test_a_lookup_off_the_tables_fails_unless_clamped(device_tables):
    device = regulator.Device("M14", regulator.NMOS, 20.0, 1.0)
    with pytest.raises(TableError, match="VDS = 3.4 lies outside the table's 0.1 to 3.3"):
        regulator._lookup(device_tables, device, "tt", 27.0, None, 3.4, 0.0, id_w=1e-7)
    found = regulator._lookup(device_tables, device, "tt", 27.0, None, 3.4, 0.0, True, id_w=1e-7)
    assert found["clamped"] == (("VDS", 3.4, 3.3),)


def test_a_device_off_the_vds_axis_is_recorded_as_a_clamp(resized, device_tables):
    start = len(resized.clamps)
    found = resized.point("ss", 120.0, "wcs", 1.8, 0.01, pass_w_um=500)
    row = found["devices"]["M14"]
    edge = float(device_tables.device(regulator.NMOS).vds[0])
    assert abs(row["vds_v"]) < edge and row["margin_v"] < 0
    clamps = [c for c in resized.clamps[start:] if c["device"] == "M14"]
    assert clamps == [{"device": "M14", "corner": "ss", "temp": 120.0, "vin": 1.8, "load_a": 0.01,
                       "pass_w_um": 500, "axis": "VDS", "asked": pytest.approx(row["vds_v"], abs=5e-4),
                       "used": edge}]


def test_report_lists_the_lookups_taken_at_the_edge(sized):
    summary = {**sized, "clamps": []}
    assert "No lookup of the chosen design lay outside the tables' axes." in regulator.report(summary)
    clamp = {"device": "M14", "corner": "ss", "temp": 120.0, "vin": 1.8, "load_a": 0.01, "pass_w_um": 500.0,
             "axis": "VDS", "asked": 0.056, "used": 0.1}
    text = regulator.report({**sized, "clamps": [clamp, dict(clamp)]})
    section = text.split("## Lookups taken at the edge of the tables", 1)[1]
    assert section.count("| M14 | ss 120 C | 1.8 | 10 | VDS | 0.056 | 0.1 |") == 1
    assert "No lookup" not in section


# ---------------------------------------------------------------- the floor

def every_floor(sized):
    return [*sized["floors"], *(row["floor"] for row in sized["limits"])]


def test_floor_is_nt_plus_a_positive_vdsat(sized):
    for row in every_floor(sized):
        assert row["floor_v"] - row["nt_v"] > 0


def test_nt_is_at_least_m15_vdsat_at_full_load(sized):
    vin = min(row["vin"] for row in sized["limits"])
    load = max(row["load_a"] for row in sized["grid"])
    for row in sized["floors"]:
        full = next(g for g in sized["grid"] if (g["corner"], g["temp"], g["vin"], g["load_a"])
                    == (row["corner"], row["temp"], vin, load))
        vdsat = full["devices"]["M15"]["vdsat_v"]
        assert row["nt_v"] == max(full["nodes"]["nt"], vdsat)
        assert row["nt_v"] >= vdsat
    for row in sized["limits"]:
        assert row["floor"]["nt_v"] >= row["devices"]["full"]["M15"]["vdsat_v"]


def test_floor_takes_the_boosted_m14_at_vsb_equal_to_nt(sized, device_tables):
    m14 = sized["devices"]["M14"]
    for row in sized["floors"]:
        boosted = device_tables.point(regulator.NMOS, row["corner"], row["temp"], m14["l_um"], 0.5,
                                      round(row["nt_v"], 3), id_w=row["boost_a"] / m14["w_um"])
        assert row["floor_v"] - row["nt_v"] == pytest.approx(boosted["vdsat"], rel=1e-6)
