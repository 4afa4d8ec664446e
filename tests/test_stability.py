import math
from dataclasses import replace

import numpy as np
import pytest

from amatchsizer import loadstep, loop, regulator, stability
from amatchsizer.stability import StabilityError

from conftest import ROOT, chosen_regulator, edited_copy

DESIGN = ROOT / "designs" / "ldo.toml"


@pytest.fixture(scope="module")
def plan():
    return regulator.load(DESIGN)


@pytest.fixture(scope="module")
def targets(plan):
    return stability.load_targets(DESIGN, plan)


@pytest.fixture(scope="module")
def chosen(sizing_summary):
    return sizing_summary["stability"]


@pytest.fixture(scope="module")
def reg(sizing_summary, device_tables):
    """The regulator at the sizing's choice and pass width."""
    return chosen_regulator(sizing_summary, device_tables, sizing_summary["stability"]["pass_w_um"])


# ---------------------------------------------------------------- verdicts

def bounds(targets, plan):
    return stability.limits(targets, plan)


def inside_and_past(name, limit):
    """A figure just inside a limit and one just past it."""
    step = 0.5 if name == "closed_loop_rhp" else 1e-3 * max(abs(limit), 1e-12)
    if stability.CONSTRAINTS[name][1] == "min":
        return limit + step, limit - step
    return limit - step if name != "closed_loop_rhp" else limit, limit + step


@pytest.mark.parametrize("name", list(stability.CONSTRAINTS))
def test_each_constraint_fails_just_past_its_limit(name, targets, plan):
    limit = bounds(targets, plan)[name]
    inside, past = inside_and_past(name, limit)
    clean = replace(targets, listed={})
    assert stability.faults({name: (inside, "here")}, clean, plan) == []
    found = stability.faults({name: (past, "here")}, clean, plan)
    assert len(found) == 1 and "here" in found[0]


@pytest.mark.parametrize("name", list(stability.CONSTRAINTS))
def test_a_listed_miss_holds_only_at_its_best_figure(name, targets, plan):
    text, sense, unit, scale = stability.CONSTRAINTS[name]
    limit = bounds(targets, plan)[name]
    _, past = inside_and_past(name, limit)
    worse = past - abs(past - limit) if sense == "min" else past + abs(past - limit)
    listed = replace(targets, listed={name: past * scale})
    assert stability.faults({name: (past, "here")}, listed, plan) == []
    found = stability.faults({name: (worse, "here")}, listed, plan)
    assert len(found) == 1 and "listed best" in found[0]


@pytest.mark.parametrize("figure", [math.nan, None, "45", math.inf])
def test_a_garbled_figure_fails(figure, targets, plan):
    with pytest.raises(StabilityError):
        stability.faults({"phase_margin_b": (figure, "here")}, targets, plan)


def reading(pm_a, pm_b, p1, p2, closed, where):
    margins = [loop.Margins(((1e6, pm),), pm, 1e6, math.inf, math.nan) for pm in (pm_a, pm_b)]
    return stability.Reading(where, 27.0, 1.8, 0.0, 1e-11, margins[0], margins[1], 0, 0, closed, p1, p2,
                             None)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_reading_is_found_in_either_order(order):
    rows = [reading(70.0, 40.0, 2.1, 4.5, 0, "first"), reading(60.0, 50.0, 1.9, 3.9, 1, "second")][::order]
    found = stability.loop_figures(rows)
    assert found["phase_margin_a"][0] == 60.0 and found["phase_margin_a"][1].startswith("second")
    assert found["phase_margin_b"][0] == 40.0 and found["phase_margin_b"][1].startswith("first")
    assert found["p1_gbw"][0] == 1.9 and found["p2_gbw"][0] == 3.9
    assert found["closed_loop_rhp"][0] == 1.0 and found["closed_loop_rhp"][1].startswith("second")


# ---------------------------------------------------------------- design file

@pytest.mark.parametrize("old, new, words", [
    ("[stability]\n", "[stable]\n", "load_points"),
    ("load_points = 25", "load_points = 1.5", "load_points"),
    ("cl_pf = [10.0, 50.0, 100.0]", "cl_pf = [10.0, -50.0]", "cl_pf"),
    ('{corner = "slow_hot", vin = 1.8}', '{corner = "nowhere", vin = 1.8}', "step_points"),
    ("step_max_mv = 150.0", 'step_max_mv = "150"', "step_max_mv"),
])
def test_broken_stability_targets_fail(tmp_path, plan, old, new, words):
    with pytest.raises(StabilityError, match=words):
        stability.load_targets(edited_copy(DESIGN, tmp_path, old, new), plan)


def test_a_design_without_stability_targets_fails(tmp_path, plan):
    path = tmp_path / "ldo.toml"
    text = DESIGN.read_text()
    path.write_text(text[:text.index("[stability]")])
    with pytest.raises(StabilityError, match="no \\[stability\\]"):
        stability.load_targets(path, plan)


def test_a_listed_miss_must_name_a_constraint(tmp_path, plan):
    path = tmp_path / "ldo.toml"
    path.write_text(DESIGN.read_text() + '\n[[listed_stability_miss]]\nconstraint = "noise"\nbest = 1.0\n')
    with pytest.raises(StabilityError, match="listed_stability_miss"):
        stability.load_targets(path, plan)


@pytest.mark.parametrize("old, new, words", [
    ("\ncc_pf = [", "\ncc_pf = [-1.0, ", "cc_pf"),
    ("\nfeed_forward_units = [", "\nfeed_forward_units = [2.5, ", "whole numbers"),
    ("[stability.search]", "[stability.seek]", "no \\[search\\]"),
])
def test_broken_search_lists_fail(tmp_path, old, new, words):
    with pytest.raises(regulator.RegulatorError, match=words):
        regulator.load(edited_copy(DESIGN, tmp_path, old, new))


def test_the_load_points_are_zero_and_log_spaced(targets, plan):
    loads = targets.loads_a
    assert loads[0] == 0.0 and len(loads) == 26
    assert loads[1] == pytest.approx(1e-6) and loads[-1] == pytest.approx(plan.load_max_a)
    assert np.allclose(np.diff(np.log10(loads[1:])), 4.0 / 24)


# ---------------------------------------------------------------- the sizing's result

def test_every_constraint_is_reported_against_its_limit(chosen, targets, plan):
    limits = bounds(targets, plan)
    assert set(chosen["figures"]) == set(stability.CONSTRAINTS)
    for name, row in chosen["figures"].items():
        assert row["limit"] == pytest.approx(limits[name])
        assert row["met"] == stability.met(name, row["figure"], row["limit"])
        if not row["met"]:
            assert row["listed"] is not None, name


def test_the_full_check_covers_every_load_point(chosen, targets, device_tables, plan):
    table = device_tables.device("sg13_hv_nmos")
    corners = len(table.corners) * len(table.temps)
    assert chosen["points"] == corners * 2 * len(targets.loads_a) * len(targets.cl_f)
    assert {(row["corner"], row["temp"]) for row in chosen["per_corner"]} == \
        {(c, t) for c in table.corners for t in table.temps}


@pytest.mark.variant
def test_the_schematic_takes_the_chosen_capacitors(sizing_summary):
    devices = sizing_summary["regulator"]["devices"]
    choice = sizing_summary["stability"]["choice"]
    for name, key in (("CM", "cm_f"), ("CT", "ct_f"), ("CC", "cc_f")):
        assert devices[name]["c_f"] == pytest.approx(choice[key])


def test_the_mim_area_comes_from_the_same_values(sizing_summary, reg):
    caps = sizing_summary["regulator"]["capacitors"]
    area = sum(cap["area_um2"] for cap in caps.values())
    assert sizing_summary["stability"]["figures"]["mim_area"]["figure"] == pytest.approx(area)
    # the drawn capacitance of each is its value within a side's rounding
    for name, cap in caps.items():
        drawn = reg.passives.cmim_f(cap["side_um"], cap["side_um"], "typ") * cap["instances"]
        assert drawn == pytest.approx(cap["value_f"], rel=0.01), name


# ---------------------------------------------------------------- load-step estimate

@pytest.fixture(scope="module")
def reduced(reg):
    caps = reg.choice.capacitors()
    return loadstep.Reduced(reg, "tt", 27.0, "typ", 1.8, caps, 50e-12, 1e-4, 1e-2)


def test_the_step_starts_settled(reduced):
    state = reduced.settled(1e-4)
    currents = reduced.branches(state, 1e-4)
    assert np.all(np.abs(currents) < 1e-9), currents


def test_a_frozen_loop_follows_the_capacitors_alone(reduced, monkeypatch):
    """With every device current held, VOUT falls as the load ramp's charge over the
    capacitance that VOUT sees through Cm, Ct and the gate line: dv = dI T / (2 C)."""
    held = reduced.branches(reduced.settled(1e-4), 1e-4)
    monkeypatch.setattr(reduced, "branches", lambda x, load: held - np.array([load - 1e-4, 0, 0, 0]))
    gate = reduced.settled(1e-4)[3]
    mass = reduced.mass(gate)
    series = [mass[0, k] ** 2 / mass[k, k] for k in (1, 2, 3)]
    effective = mass[0, 0] - sum(series)
    edge, before = 1e-6, 0.2e-6
    found = reduced.step(1e-4, 1.1e-4, edge, before_s=before, after_s=0.1e-6)
    at_end = np.interp(before + edge, found.times_s, found.vout_v)
    expected = 1e-5 * edge / (2 * effective)
    assert found.settled_v - at_end == pytest.approx(expected, rel=0.01)


def test_the_large_signal_currents_match_the_small_signal_rows(reduced, reg):
    """A 1 mV step at n1 moves the current into the pass gate by gm2 (M10 through the
    mirror to M13) plus M14's share through nm, as the loop model's rows give it."""
    state = reduced.settled(1e-4)
    moved = state + np.array([0.0, 1e-3, 0.0, 0.0])
    change = (reduced.branches(moved, 1e-4) - reduced.branches(state, 1e-4))[3] / 1e-3
    rows = reg.point("tt", 27.0, "typ", 1.8, 1e-4)["devices"]
    mirror = rows["M10"]["gm_s"] / rows["M11"]["gm_s"]
    expected = mirror * (rows["M13"]["gm_s"] + rows["M14"]["gm_s"])
    assert change == pytest.approx(expected, rel=0.15)


def test_a_step_of_no_time_fails(reduced):
    with pytest.raises(loadstep.StepError):
        reduced.step(1e-4, 1e-2, 0.0)
