import math

import numpy as np
import pytest

from amatchsizer import design, mismatch, resmismatch, sizing, spice
from amatchsizer.sizing import Budget, SizingError

from conftest import CASES, ROOT, TABLES, edited_copy

DESIGN = ROOT / "designs" / "ldo.toml"


@pytest.fixture(scope="module")
def targets():
    return sizing.load(DESIGN)


def budget_for(total_v2, pair_share):
    """A budget of the given total, the rest split evenly over four contributors."""
    rest = total_v2 * (1 - pair_share) / 4
    return Budget(total_v2 * pair_share, rest, rest, rest, rest)


# ---------------------------------------------------------------- the three rules

def sigma3(mv):
    return (mv * 1e-3 / 3) ** 2


@pytest.mark.parametrize("scale, missed", [(0.99, False), (1.01, True)])
def test_total_met_by_one_percent_passes_and_missed_by_one_percent_fails(targets, scale, missed):
    clean = budget_for(sigma3(9.0 * scale), 0.85)
    quartered = budget_for(sigma3(17.0), 0.95)
    faults = sizing.budget_faults(clean, quartered, targets)
    assert bool(faults) == missed
    if missed:
        assert faults == ["3 sigma at VOUT is 9.09 mV, over 9 mV"]


@pytest.mark.parametrize("share, missed", [(0.80 * 1.01, False), (0.80 * 0.99, True)])
def test_pair_share_met_and_missed_by_one_percent(targets, share, missed):
    faults = sizing.budget_faults(budget_for(sigma3(8.0), share), budget_for(sigma3(17.0), 0.95),
                                  targets)
    assert bool(faults) == missed
    if missed:
        assert faults == ["the pair carries 79.2% of the variance, under 80%"]


@pytest.mark.parametrize("scale, missed", [(1.01, False), (0.99, True)])
def test_quartered_figure_met_and_missed_by_one_percent(targets, scale, missed):
    faults = sizing.budget_faults(budget_for(sigma3(8.0), 0.85),
                                  budget_for(sigma3(16.0 * scale), 0.95), targets)
    assert bool(faults) == missed
    if missed:
        assert faults == ["3 sigma with the pair area quartered is 15.84 mV, under 16 mV"]


# ---------------------------------------------------------------- worst and largest

@pytest.mark.parametrize("margins, expected", [
    ({"ss -40 C": 0.10, "ff 120 C": 0.02}, ("ff 120 C", 0.02)),
    ({"ff 120 C": 0.02, "ss -40 C": 0.10}, ("ff 120 C", 0.02)),
    ({"tt 27 C": -0.01, "ss -40 C": 0.03}, ("tt 27 C", -0.01)),
    ({"ss -40 C": 0.03, "tt 27 C": -0.01}, ("tt 27 C", -0.01)),
])
def test_worst_margin_is_picked_in_either_order(margins, expected):
    assert sizing.worst(margins) == expected


@pytest.mark.parametrize("margins, words", [
    ({}, "no margins"),
    ({"tt 27 C": float("nan")}, "not a finite number"),
    ({"tt 27 C": "0.1"}, "not a finite number"),
])
def test_worst_refuses_missing_or_garbled_margins(margins, words):
    with pytest.raises(SizingError, match=words):
        sizing.worst(margins)


@pytest.mark.parametrize("values, expected", [
    ((4.0, 1.0, 2.0, 0.5, 0.1), "pair"),
    ((1.0, 4.0, 2.0, 0.5, 0.1), "fold"),
    ((1.0, 2.0, 4.0, 0.5, 0.1), "mirror"),
    ((0.1, 0.5, 2.0, 4.0, 1.0), "divider"),
])
def test_largest_contributor_is_picked_wherever_it_stands(values, expected):
    assert Budget(*values).largest() == expected


@pytest.mark.parametrize("area, cost, expected", [
    ([1.0, 2.0, 3.0], [3.0, 2.0, 1.0], [0, 1, 2]),
    ([3.0, 2.0, 1.0], [1.0, 2.0, 3.0], [2, 1, 0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0, 0.5], [0, 2]),
    ([2.0, 1.0, 3.0], [np.nan, 5.0, 4.0], [1, 2]),
])
def test_pareto_keeps_only_candidates_that_buy_a_lower_error(area, cost, expected):
    assert list(sizing.pareto(np.array(area), np.array(cost))) == expected


# ---------------------------------------------------------------- design file

def edited(tmp_path, old, new):
    return edited_copy(DESIGN, tmp_path, old, new)


def test_the_regulator_targets_load(targets):
    assert targets.current("pair") == pytest.approx(2e-6)
    assert targets.current("fold") == pytest.approx(4e-6)
    assert targets.current("mirror") == pytest.approx(2e-6)
    assert targets.gain == pytest.approx(2.0)
    assert targets.search["pair"].unit_w_um[0] == 2.5
    assert targets.search["pair"].unit_w_um[-1] == 10.0


def test_a_garbled_design_file_fails():
    with pytest.raises(SizingError, match="not valid TOML"):
        sizing.load(CASES / "sizing_design_garbled.toml")


@pytest.mark.parametrize("old, new, words", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ("[offset]", "[offset_typo]", r"missing table \[offset\]"),
    ("sigma3_max_mv = 9.0", 'sigma3_max_mv = "nine"', "sigma3_max_mv must be a number"),
    ("units = [2, 4, 6, 8]\nunit_w_min_um = 2.5\nunit_w_max_um = 10.0\nunit_w_step_um = 0.25",
     "units = [2, 3, 4]\nunit_w_min_um = 2.5\nunit_w_max_um = 10.0\nunit_w_step_um = 0.25",
     r"units \[3\] cannot be shared equally by 2 rows"),
    ('device = "sg13_hv_nmos"\nnames = ["M4", "M5"]', 'device = "sg13_lv_nmos"\nnames = ["M4", "M5"]',
     "unknown device"),
    ("l_um = [0.8,", "l_um = [0.3, 0.8,", "under the sg13_hv_pmos minimum"),
    ("vout_v = 1.2", "vout_v = 0.5", "vout_v must lie above vref_v"),
    ('mismatch_table = "resistor_mismatch.toml"', "", "mismatch_table must name"),
])
def test_broken_design_files_fail(tmp_path, old, new, words):
    with pytest.raises(SizingError, match=words):
        sizing.load(edited(tmp_path, old, new))


def test_a_missing_resistor_table_fails(tmp_path, device_tables):
    path = edited(tmp_path, 'mismatch_table = "resistor_mismatch.toml"',
                  'mismatch_table = "no_such_table.toml"')
    with pytest.raises(resmismatch.MismatchError, match="cannot read"):
        sizing.size(path, device_tables, spice.models_dir(), design.variant(DESIGN))


def test_a_missing_kit_mismatch_file_fails(tmp_path, device_tables, targets):
    with pytest.raises(mismatch.MismatchError, match="no MOS mismatch parameters"):
        sizing.search(device_tables, targets, tmp_path, None)


# ---------------------------------------------------------------- the sized first stage

@pytest.mark.variant
def test_the_sizing_meets_its_three_rules(sizing_summary):
    offset = sizing_summary["offset"]
    assert offset["faults"] == []
    clean = offset["clean"]
    assert clean["sigma3_v"] <= 9e-3
    assert clean["pair"] >= 0.80 * sum(clean[n] for n in sizing._PARTS)
    assert offset["quartered"]["sigma3_v"] >= 16e-3


def test_pair_term_from_the_formula(sizing_summary):
    """The pair's share from the kit coefficients, worked through without the sizer."""
    m2 = sizing_summary["devices"]["M2"]
    law = mismatch.mos(spice.models_dir(), "sg13_hv_pmos")
    w, l, n = m2["w_um"], m2["l_um"], m2["instances"]
    vth = law.a_vth_v_um / math.sqrt(w * l)
    beta = math.sqrt(law.a_beta_um ** 2 / (w * l)
                     + ((law.dw_um / (w / n)) ** 2 + (law.dl_um / l) ** 2) / n)
    per_device = vth ** 2 + (beta / m2["gm_id"]) ** 2
    gain = sizing_summary["vout_v"] / sizing_summary["vref_v"]
    assert sizing_summary["offset"]["clean"]["pair"] == pytest.approx(gain ** 2 * 2 * per_device,
                                                                       rel=1e-9)


def test_sink_term_from_the_formula(sizing_summary):
    m4 = sizing_summary["devices"]["M4"]
    law = mismatch.mos(spice.models_dir(), "sg13_hv_nmos")
    w, l, n = m4["w_um"], m4["l_um"], m4["instances"]
    gm = m4["gm_id"] * m4["id_a"]
    vth = law.a_vth_v_um / math.sqrt(w * l)
    beta = law.sigma_beta(w, l, n)
    current_v2 = 2 * ((gm * vth) ** 2 + (m4["id_a"] * beta) ** 2) / sizing_summary["gm1_s"] ** 2
    assert sizing_summary["offset"]["clean"]["fold"] == pytest.approx(4 * current_v2, rel=1e-9)


def test_divider_term_from_the_formula(sizing_summary):
    divider = sizing_summary["divider"]
    law = resmismatch.load(ROOT / "designs" / "resistor_mismatch.toml")[divider["device"]]
    sigma = law.sigma(divider["w_um"], divider["l_um"])
    assert law.nominal_ohm(divider["w_um"], divider["l_um"]) == pytest.approx(divider["r_arm_ohm"])
    # VOUT = 0.6 V (1 + R1/R2): each arm moves VOUT by 0.6 V times its relative error
    assert math.sqrt(sizing_summary["offset"]["clean"]["divider"]) == pytest.approx(
        0.6 * math.sqrt(2) * sigma, rel=1e-9)


def test_quartering_the_pair_about_doubles_its_sigma(sizing_summary):
    clean, quartered = (sizing_summary["offset"][case] for case in ("clean", "quartered"))
    assert 3.5 < quartered["pair"] / clean["pair"] < 4.5
    assert quartered["divider"] == clean["divider"]


@pytest.mark.variant
def test_every_sized_device_keeps_its_headroom(sizing_summary):
    rooms = {name: row["headroom_v"] for name, row in sizing_summary["devices"].items()
             if "headroom_v" in row}
    assert sorted(rooms) == ["M2", "M3", "M4", "M5", "M8", "M9"]
    assert sizing.worst(rooms)[1] >= 0


def test_report_tables_every_contributor(sizing_summary):
    text = sizing.report(sizing_summary)
    assert text.startswith("<!-- written by python -m amatchsizer sizing")
    for name in ("| pair |", "| fold |", "| mirror |", "| divider |", "| second stage |",
                 "| total, 3 sigma |"):
        assert name in text


def test_command_line_fails_on_a_garbled_design_or_a_missing_sizing(tmp_path, capsys):
    from amatchsizer.__main__ import main

    assert main(["sizing", str(CASES / "sizing_design_garbled.toml"), str(TABLES), str(tmp_path)]) == 2
    assert "not valid TOML" in capsys.readouterr().err
    assert main(["mc-stage1", str(tmp_path / "no_sizing.json"), str(tmp_path / "mc")]) == 2
    assert "no_sizing.json" in capsys.readouterr().err
    assert not (tmp_path / "sizing.json").exists()
