import cmath
import math
import tomllib

import numpy as np
import pytest

from amatchsizer import loop, stability, supply, topology

from conftest import CASES, chosen_regulator
from test_loop import deck, run_ngspice

KINDS = {"pmos": topology.PMOS, "nmos": topology.NMOS, "cap": topology.CMIM, "res": topology.RPPD}


@pytest.fixture(scope="module")
def reg(sizing_summary, device_tables):
    return chosen_regulator(sizing_summary, device_tables, sizing_summary["stability"]["pass_w_um"])


@pytest.fixture(scope="module")
def typical(reg):
    """The psrr row's point: typical corner at its own supply, 0.1 mA, 50 pF."""
    corner = next(c for c in reg.plan.corners if c.name == "typical")
    devices = reg.point(corner.process, corner.temp, corner.res, corner.vdd, 1e-4)["devices"]
    return devices, stability.elements(reg, corner.res, corner.temp, 50e-12)


def response(devices, values, freq):
    return loop.supply_response(loop.supply_stack([loop.supply_network(devices, values)]), freq)[0]


# ---------------------------------------------------------------- paths

def test_paths_of_the_regulator():
    assert loop.PATHS == {"vbp line": ("MB3", "MB4", "MB5", "M1", "M12", "M16"), "nd line": ("M8", "M9"),
                          "M10": ("M10",), "MP": ("MP",)}


def test_every_injection_lies_in_exactly_one_path():
    members = [name for path in loop.PATHS.values() for name in path]
    on_supply = [name for name, (_, nets, part) in topology.DEVICES.items()
                 if "VIN" in nets and part != "start-up"]
    assert sorted(members) == sorted(on_supply)


def circuits():
    data = tomllib.loads((CASES / "supply_paths.toml").read_text())
    return [pytest.param(case, id=case["name"]) for case in data["circuit"]]


@pytest.mark.parametrize("case", circuits())
def test_paths_rule_on_made_up_circuits(case):
    circuit = {name: (KINDS[entry[0]], tuple(entry[1:]), "") for name, entry in case["devices"].items()}
    found = loop.supply_paths(tuple(circuit), circuit)
    assert found == {name: tuple(members) for name, members in case["paths"].items()}


@pytest.mark.parametrize("circuit", [
    {"MA": (topology.PMOS, ("a", "a", "VIN"), "")},
    {"MA": ("pfet", ("a", "a", "VIN", "VIN"), "")},
    {"MA": [topology.PMOS, ("a", "a", "VIN", "VIN"), ""]},
    {},
])
def test_garbled_circuit_fails(circuit):
    with pytest.raises(loop.LoopError, match="MA"):
        loop.supply_paths(("MA",), circuit)


# ---------------------------------------------------------------- network

@pytest.mark.parametrize("name", ["MB2", "MB6"])
def test_missing_bias_core_row_fails(typical, name):
    devices, values = typical
    with pytest.raises(loop.LoopError, match=name):
        loop.supply_network({k: v for k, v in devices.items() if k != name}, values)


@pytest.mark.parametrize("name", ["RB", "RB_END"])
@pytest.mark.parametrize("value", [0.0, math.nan, None])
def test_bad_core_resistor_fails(typical, name, value):
    devices, values = typical
    values = dict(values)
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(loop.LoopError, match=name):
        loop.supply_network(devices, values)


@pytest.mark.parametrize("name, figure", [("MB4", "gm_s"), ("M10", "gds_s"), ("MP", "cgs_f")])
def test_device_row_that_is_no_number_fails(typical, name, figure):
    devices, values = typical
    devices = {**devices, name: {**devices[name], figure: math.nan}}
    with pytest.raises(loop.LoopError, match="finite"):
        loop.supply_gain(devices, values, [1e5])


def test_regulator_as_used_ties_both_breaks(typical):
    net = loop.supply_network(*typical)
    s = 2j * math.pi * 1e5
    x = np.linalg.solve(net.g + s * net.c, -(net.g_in + s * net.c_in).sum(axis=1))
    index = loop.SUPPLY_INDEX
    assert x[index["VSENSE"]] == x[index["VOUT"]]
    assert x[index["PG"]] == x[index["N2"]]


def test_paths_add_up_to_the_whole(typical):
    freq = np.array([1e3, 1e5, 1e7])
    paths = response(*typical, freq)
    assert np.allclose(paths.sum(axis=-1), loop.supply_gain(*typical, freq), rtol=1e-12, atol=0)


def test_loop_network_leaves_out_the_bias_core(typical):
    devices, values = typical
    g, c = loop.network(devices, values)
    assert "vbp" not in loop.INDEX and g.shape == (len(loop.NODES) + 2,) * 2
    assert {"vbp", "vbn", "vcn", "nr"} <= set(loop.SUPPLY_NODES)
    assert not {"ns", "ns2", "ns3", "VIN"} & set(loop.SUPPLY_NODES)


@pytest.mark.parametrize("h, db", [(0.1, 20.0), (-0.1j, 20.0), (10.0, -20.0), (1.0, 0.0)])
def test_psrr_db(h, db):
    assert loop.psrr_db(h) == pytest.approx(db, abs=1e-12)


@pytest.mark.parametrize("h", [0.0, math.nan, math.inf, complex(math.nan, 0.0), []])
def test_psrr_of_no_gain_fails(h):
    with pytest.raises(loop.LoopError):
        loop.psrr_db(h)


# ---------------------------------------------------------------- hand calculation

def test_pass_device_path_against_a_hand_calculation(typical):
    """The pass device's own injection at 100 MHz, twenty times the N2-PG crossover, where
    the loop no longer acts. VIN moves the pass gate through Cgs + Cgb against Cgd + Cc to
    the quiet output, and the pass device's gm on what is left of VSG drives the output
    capacitance, with the gate's share of Cgd + Cc beside it.

    At the sizing's choice (typical, 2.5 V, 0.1 mA, 50 pF): gm_p 2.552 mS, Cgs 0.775 pF,
    Cgb 0.601 pF, Cgd 0.217 pF, Cc 6.00 pF, the second stage's drains 0.012 pF on N2, so
    Ca = Cgs + Cgb = 1.377 pF and Cb = Cgd + Cc = 6.217 pF.
      Vg = Ca / (Ca + Cb + 0.012 pF) = 1.377 / 7.606 = 0.181
      gm_p (1 - Vg) = 2.552 mS x 0.819 = 2.090 mS
      w Cb Vg = 2 pi 1e8 x 6.217 pF x 0.181 = 0.707 mS
      w (CL + Cb) = 2 pi 1e8 x 56.22 pF = 35.32 mS
      H = (2.090 mS + j 0.707 mS) / (j 35.32 mS) = 0.0200 - j 0.0592, |H| = 0.0625 at -71 deg
    The model reads 0.0230 - j 0.0636 (0.0676 at -70 deg).
    """
    devices, values = typical
    freq = 1e8
    found = response(devices, values, [freq])[0, list(loop.PATHS).index("MP")]

    mp = devices["MP"]
    gate = mp["cgs_f"] + mp["cgb_f"]
    coupling = mp["cgd_f"] + values["CC"]
    drains = sum(devices[name]["cgd_f"] for name in ("M12", "M13", "M14"))
    vg = gate / (gate + coupling + drains)
    w = 2 * math.pi * freq
    hand = (mp["gm_s"] * (1 - vg) + 1j * w * coupling * vg) / (1j * w * (values["CL"] + coupling))

    ratio = abs(hand) / abs(found)
    turn = math.degrees(cmath.phase(hand / found))
    assert 1 / 1.5 <= ratio <= 1.5 and abs(turn) < 20, \
        f"hand {hand:.4g}, model {found:.4g}: ratio {ratio:.3f}, {turn:+.1f} deg"


# ---------------------------------------------------------------- against ngspice

@pytest.mark.parametrize("quiet", [(), ("MP",), loop.PATHS["vbp line"]])
def test_supply_gain_against_ngspice(typical, tmp_path, quiet):
    """The same linear network written as a deck with VIN as an AC source; a path switched
    off takes its VIN terminals from ground."""
    devices, values = typical
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    text = deck(devices, values, "Vin", grounds=loop.SUPPLY_GROUNDS, names=loop.SUPPLY_ELEMENTS, quiet=quiet)
    freq, vectors = run_ngspice(tmp_path, "Vin", text)

    paths = response(devices, values, freq)
    off = [k for k, members in enumerate(loop.PATHS.values()) if set(members) <= set(quiet)]
    assert len(off) == (1 if quiet else 0)
    model = paths.sum(axis=-1) - paths[:, off].sum(axis=-1)
    difference = np.abs(vectors["vout"] / model - 1)
    assert difference.max() < 1e-3, f"{difference.max():.3g} at {freq[difference.argmax()]:.4g} Hz"


# ---------------------------------------------------------------- dominant path

@pytest.mark.parametrize("alone, expected", [
    ({"first": 0.1, "second": 0.02}, "first"),
    ({"first": 0.02, "second": 0.1}, "second"),
    ({"second": 0.02, "first": 0.1}, "first"),
    ({"second": 0.1j, "first": 0.02j}, "second"),
])
def test_dominant_of_two_paths_in_both_orders(alone, expected):
    name, lowered = supply.dominant(alone)
    assert name == expected
    assert lowered[expected] > max(v for k, v in lowered.items() if k != expected)


def test_dominant_path_is_read_with_every_other_path_on():
    """Two paths that cancel each other: either alone reads far above the whole, and taking
    either away raises |VOUT/VIN|, so the small third path dominates."""
    name, lowered = supply.dominant({"line": 1.0, "biased": -0.9, "small": 0.05})
    assert name == "small"
    assert lowered["line"] < 0 and lowered["biased"] < 0
    assert lowered["small"] == pytest.approx(20 * math.log10(0.15 / 0.1))


@pytest.mark.parametrize("alone", [{}, {"a": math.nan, "b": 0.1}, {"a": None, "b": 0.1}, {"a": "0.1"},
                                   {"a": True}, {"a": complex(0.1, math.inf)}])
def test_dominant_of_garbled_paths_fails(alone):
    with pytest.raises(supply.SupplyError):
        supply.dominant(alone)


def test_dominant_of_paths_that_cancel_exactly_fails():
    with pytest.raises(supply.SupplyError):
        supply.dominant({"a": 0.1, "b": -0.1})


# ---------------------------------------------------------------- the sizing's check

def row(corner, psrr_100k, dominant="M10", cl=50e-12):
    return {"corner": corner, "temp": 27.0, "vin": 1.8, "load_a": 1e-4, "cl_f": cl,
            "freq_hz": [1e3, 1e5], "psrr_db": [50.0, psrr_100k], "dominant": dominant,
            "paths": {dominant: {"off_db": 40.0, "alone_db": psrr_100k, "lowered_db": 20.0}}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_of_each_corner_in_both_orders(order):
    rows = [row("tt", 12.0, "M10"), row("tt", 14.0, "MP", cl=10e-12)]
    found = supply.summary([rows[k] for k in order] + [row("ss", 20.0)], 1.0)
    assert [(r["corner"], r["psrr_db"][1]) for r in found["worst"]] == [("tt", 12.0), ("ss", 20.0)]
    assert found["dominant_counts"] == {"M10": 2, "MP": 1}
    assert len(found["table"]) == 2 and all("paths" not in r for r in found["table"])


def test_summary_of_nothing_fails():
    with pytest.raises(supply.SupplyError):
        supply.summary([], 1.0)


def test_check_at_one_corner(reg):
    rows = supply.check(reg, [("tt", 27.0, "typ")], (0.0, 1e-2), (50e-12,))
    assert len(rows) == 4
    for r in rows:
        assert r["freq_hz"] == [1e3, 1e4, 1e5, 1e6]
        assert all(math.isfinite(db) for db in r["psrr_db"])
        assert r["psrr_db"][0] > r["psrr_db"][2], "rejection must fall from 1 kHz to 100 kHz"
        assert r["paths"][r["dominant"]]["off_db"] == max(p["off_db"] for p in r["paths"].values())
    text = supply.report(supply.summary(rows, 0.5))
    assert "| tt 27 C | 1.8 |" in text and "| tt 27 C | 3.3 |" in text and "Dominant path" in text


# ---------------------------------------------------------------- the plan's warning, and Cc's cost

def test_quiet_bias_core_alone_misleads(typical, tmp_path):
    """Quieting the bias core alone moves vbp against the sources of M1, M12 and M16, so it
    reads far from the whole circuit, while the whole vbp line barely moves it."""
    devices, values = typical
    readings = {}
    for label, quiet in (("core", ("MB3", "MB4", "MB5")), ("line", loop.PATHS["vbp line"]), ("none", ())):
        folder = tmp_path / label
        folder.mkdir()
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        text = deck(devices, values, "Vin", grounds=loop.SUPPLY_GROUNDS, names=loop.SUPPLY_ELEMENTS, quiet=quiet)
        freq, vectors = run_ngspice(folder, "Vin", text)
        k = int(np.argmin(np.abs(np.log10(freq / 1e5))))
        readings[label] = loop.psrr_db(vectors["vout"][k])
    assert abs(readings["line"] - readings["none"]) < 0.5
    assert readings["core"] - readings["none"] > 6.0, readings


def test_cc_costs_little_supply_rejection_at_100_khz(typical):
    devices, values = typical
    with_cc = loop.psrr_db(loop.supply_gain(devices, values, [1e5])[0])
    without = loop.psrr_db(loop.supply_gain(devices, {**values, "CC": 1e-18}, [1e5])[0])
    assert 0.0 < without - with_cc < 0.5, (with_cc, without)
