import json
import math
import re

import pytest
from conftest import DESIGN, ROOT, SIZING, edited_copy

from amatchsizer import benchrun, fastpath, regulator, schematic, topology
from amatchsizer.lookup import Tables

TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def tables():
    return Tables(TABLES)


@pytest.fixture(scope="module")
def plan():
    return fastpath.load(DESIGN)


# reader

def test_the_design_file_reads(plan):
    assert plan.detector_units == 3
    assert plan.bleed_ratio == 2.0
    assert plan.pullup == (1.0, 1.0, 30)
    assert plan.pulldown == (1.0, 1.0, 20)
    assert plan.coupling_f == pytest.approx(1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("[fast_path]\n", "[fast_path_off]\n", "no [fast_path] table"),
    ("detector_units = 3", 'detector_units = "three"', "detector_units must be a whole number"),
    ("detector_units = 3", "detector_units = 3.5", "detector_units must be a whole number"),
    ("bleed_ratio = 2.0", "bleed_ratio = 1.0", "bleed_ratio must be a number above 1"),
    ("undershoot_reference = 1.0", "undershoot_reference = 2.0", "on at rest"),
    ("pullup = {w_um = 1.0, l_um = 1.0, units = 30}", "pullup = {w_um = 1.0, l_um = 1.0, units = 0}",
     "units must be a whole number"),
    ("pullup = {w_um = 1.0, l_um = 1.0, units = 30}", "pullup = {w_um = 1.0, units = 30}", "l_um must be"),
    ("pseudo_resistor = {w_um = 0.3, l_um = 50.0}", "pseudo_resistor = {w_um = 0.1, l_um = 50.0}",
     "under the sg13_hv_pmos minimum"),
    ("trigger_max_mv = 60.0", "trigger_max_mv = 15.0", "trigger_max_mv must lie above"),
    ("hold_pf = 0.33", "hold_pf = -0.33", "hold_pf must be a number above 0"),
])
def test_a_missing_or_garbled_value_fails(tmp_path, old, new, message):
    path = edited_copy(DESIGN, tmp_path, old, new)
    with pytest.raises(fastpath.FastPathError, match=message.replace("[", r"\[").replace("]", r"\]")):
        fastpath.load(path)


@pytest.mark.parametrize("old, new", [
    ("bleed_ratio = 2.0", "bleed_ratio = 1.01"),
    ("undershoot_reference = 1.0", "undershoot_reference = 1.99"),
    ("trigger_max_mv = 60.0", "trigger_max_mv = 15.01"),
])
def test_a_value_just_inside_reads(tmp_path, old, new):
    fastpath.load(edited_copy(DESIGN, tmp_path, old, new))


def test_a_file_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(fastpath.FastPathError, match="cannot read"):
        fastpath.load(tmp_path / "no_such_design.toml")


# sizes at one point

def test_sizes_at_the_design_point(plan, tables):
    rows = fastpath.sizes(plan, tables, 9.6, 2.0, 2e-6, regulator.passives())
    # 0.1 uA at gm/ID 24.5 and L = 2 um: 24.5 nA/um at tt, 27 C
    assert rows["MFR"]["w_um"] == pytest.approx(4.08, abs=0.05)
    assert rows["MFD"]["instances"] == 3 and rows["MFD"]["w_um"] == pytest.approx(3 * rows["MFR"]["w_um"])
    # copies of MB4 (9.6 um at 2 um) at 10 um: 0.05 IB, then times 3 units and the bleed ratio of 2
    assert rows["MFB"]["w_um"] == pytest.approx(2.4)
    assert rows["MFL"]["w_um"] == pytest.approx(14.4)
    assert rows["MFQ"]["w_um"] == pytest.approx(2.4)
    assert rows["MFU"]["instances"] == 30 and rows["MFW"]["instances"] == 20
    side = rows["CQ"]["w_um"]
    assert regulator.passives().cmim_f(side, side, "typ") == pytest.approx(1e-12, rel=0.01)
    assert set(rows) == set(topology.FAST_PATH)


def test_the_replica_carries_its_share_of_ib(plan, tables):
    rows = fastpath.sizes(plan, tables, 9.6, 2.0, 2e-6, regulator.passives())
    # MB4's own source-gate voltage at 2 uA, so that the copy at 10 um is read against it
    vsg = float(tables.point("sg13_hv_pmos", "tt", 27.0, 2.0, 0.8, 0.0, id_w=2e-6 / 9.6)["vgs"])
    state = fastpath.rest(plan, tables, rows, "tt", 27.0, vsg, 3.3, 1.2)
    replica = state["parts"]["replica"]
    assert replica == pytest.approx(0.1e-6, rel=0.15)
    # the detector's drain sits near VIN, so drain-induced barrier lowering lifts it above three
    # replicas, and the dead zone's ratio falls under the bleed_ratio of 2
    assert 3 * replica < state["detector_a"] < 1.3 * 3 * replica
    assert 1.5 < state["bleed_a"] / state["detector_a"] < 2.0


def test_the_trigger_by_hand():
    state = {"detector_a": 400e-9, "bleed_a": 800e-9, "gm_id": 25.0, "gate_f": 0.25e-12}
    found = fastpath.trigger(fastpath.load(DESIGN), state, 1e-12)
    # ln((1 uA / 30 + 800 nA) / 400 nA) / 25 = ln(2.0833) / 25, over a share of 1 / 1.25
    assert found["gate_v"] == pytest.approx(0.029359, rel=1e-4)
    assert found["share"] == pytest.approx(0.8)
    assert found["vout_v"] == pytest.approx(0.036698, rel=1e-4)


# the sizing's new limits

def _limits_rows(vsg=0.8):
    rows = []
    for name, corner, temp in (("slow_cold", "ss", -40.0), ("fast_hot", "ff", 120.0)):
        rows.append({"name": name, "corner": corner, "temp": temp, "res": "typ", "cap": "typ", "vin": 3.3, "ib_a": 2e-6,
                     "iq": {"total": 70e-6}, "devices": {"zero": {"MB4": {"vgs_v": vsg}}}})
    return rows


@pytest.fixture(scope="module")
def triggers(plan, tables):
    rows = fastpath.sizes(plan, tables, 9.6, 2.0, 2e-6, regulator.passives())
    found = fastpath.summary(plan, tables, rows, _limits_rows(), 1.2, regulator.passives())
    return rows, {name: t["vout_v"] for name, t in found["trigger"].items()}


@pytest.mark.parametrize("which, key, sense", [
    ("slow_cold", "trigger_min_v", +1), ("slow_cold", "trigger_min_v", -1),
    ("fast_hot", "trigger_max_v", -1), ("fast_hot", "trigger_max_v", +1),
])
def test_a_trigger_just_past_each_limit_fails(plan, tables, triggers, which, key, sense):
    rows, found = triggers
    limit = found[which] * (1 + sense * 0.01)
    # the other limit kept wide open
    other = {"trigger_min_v": 1e-4, "trigger_max_v": 1.0}
    other[key] = limit
    moved = fastpath.Plan(**{**plan.__dict__, **other})
    faults = fastpath.summary(moved, tables, rows, _limits_rows(), 1.2, regulator.passives())["faults"]
    past = (key == "trigger_min_v" and sense > 0) or (key == "trigger_max_v" and sense < 0)
    assert bool([f for f in faults if which in f]) == past


def test_the_slow_cold_trigger_is_the_lower(triggers):
    assert triggers[1]["slow_cold"] < triggers[1]["fast_hot"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_quiescent_limit_judges_the_largest_total(order):
    rows = [{"name": "fast_hot", "vin": 3.3, "total_a": 80.01e-6}, {"name": "typical", "vin": 2.5, "total_a": 79.0e-6}]
    fast = {"iq": [rows[k] for k in order]}
    faults = fastpath.iq_faults(fast, 80e-6)
    assert len(faults) == 1 and "fast_hot" in faults[0] and "80.01 uA" in faults[0]
    assert fastpath.iq_faults(fast, 80.02e-6) == []


def test_a_corner_without_its_trigger_fails(plan, tables):
    rows = fastpath.sizes(plan, tables, 9.6, 2.0, 2e-6, regulator.passives())
    with pytest.raises(fastpath.FastPathError, match="no fast_hot"):
        fastpath.summary(plan, tables, rows, _limits_rows()[:1], 1.2, regulator.passives())


# topology

def test_a_part_of_the_fast_path_is_refused(plan, tables):
    sizes = json.loads(SIZING.read_text())["regulator"]["devices"]
    rows = fastpath.sizes(plan, tables, 9.6, 2.0, 2e-6, regulator.passives())
    partial = {**sizes, **{k: v for k, v in rows.items() if k != "MFG"}}
    with pytest.raises(schematic.SchematicError, match="no size for device MFG"):
        schematic.check_sizes(partial, "test")
    schematic.check_sizes({**sizes, **rows}, "test")
    assert topology.devices(sizes) is topology.DEVICES


# the built fast path against ngspice

@pytest.mark.fast_path
@pytest.mark.parametrize("corner", fastpath.TRIGGER_CORNERS)
def test_the_trigger_against_a_direct_run(tmp_path, corner):
    summary = json.loads(SIZING.read_text())
    fast = summary["fast_paths"]
    hand = fast["trigger"][corner]
    row = [r for r in summary["regulator"]["limits"] if r["name"] == corner and r["vin"] == hand["vin"]][0]
    corners = {c.name: c for c in regulator.limits_corners(ROOT / "signoff" / "ldo.limits.toml")}
    direct = fastpath.direct_trigger(fast["devices"], summary["regulator"]["devices"]["MB4"],
                                     benchrun.header(corners[corner], {}), hand["vin"], row["ib_a"], tmp_path)
    assert hand["vout_v"] == pytest.approx(direct["vout_v"], rel=0.2)
    assert hand["share"] == pytest.approx(direct["share"], rel=0.05)
    assert math.isfinite(direct["gate_v"]) and direct["gate_v"] > 0


@pytest.mark.fast_path
def test_the_fast_path_keeps_the_quiescent_current_in_budget():
    fast = json.loads(SIZING.read_text())["fast_paths"]
    assert max(row["total_a"] for row in fast["iq"]) <= 80e-6
    assert fast["faults"] == []


def test_the_mcfast_bench_counts_the_pull_up_units(plan):
    text = (ROOT / "benches" / "mcfast.sch").read_text()
    found = re.findall(r"^let pullup_units = (\d+)$", text, re.MULTILINE)
    assert found == [str(plan.pullup[2])]
