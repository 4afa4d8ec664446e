import math

import numpy as np
import pytest

from amatchsizer import resmismatch, spice
from amatchsizer.__main__ import main
from amatchsizer.resmismatch import FitError, MismatchError, Plan

from conftest import CASES, ROOT, edited_copy

TABLE = ROOT / "designs" / "resistor_mismatch.toml"
SMALL = Plan(devices=("rppd",), widths=(1.0, 2.0), lengths=(10.0, 20.0, 50.0), instances=1000, per_deck=500)
TINY = Plan(devices=("rppd",), widths=(1.0,), lengths=(10.0, 20.0), instances=20, per_deck=10)


@pytest.fixture(scope="module")
def laws():
    return resmismatch.load(TABLE)


def edited_table(tmp_path, old, new):
    return edited_copy(TABLE, tmp_path, old, new)


# ---------------------------------------------------------------- the committed table

def test_table_holds_both_resistors(laws):
    assert set(laws) == {"rppd", "rhigh"}
    assert TABLE.read_text().split("\n", 1)[0] == resmismatch.HEADER


def test_reader_gives_the_table_fit_at_a_grid_point(laws):
    import tomllib

    rows = tomllib.loads(TABLE.read_text())["rhigh"]["points"]
    w, l, r, r_fit, _, sigma_fit = next(row for row in rows if row[:2] == [1.0, 50.0])
    assert laws["rhigh"].nominal_ohm(w, l) == pytest.approx(r_fit, rel=1e-4)
    assert 100 * laws["rhigh"].sigma(w, l) == pytest.approx(sigma_fit, rel=1e-4)


def test_length_gives_back_the_resistance(laws):
    length = laws["rppd"].length_um(120e3, 1.0)
    assert 400 < length < 500
    assert laws["rppd"].nominal_ohm(1.0, length) == pytest.approx(120e3, rel=1e-9)


# ---------------------------------------------------------------- sizes at the grid's edges

@pytest.mark.parametrize("w, l", [(0.501, 100.0), (3.999, 100.0), (0.5, 2.0), (4.0, 2000.0)])
def test_sizes_just_inside_are_answered(laws, w, l):
    assert 0 < laws["rppd"].sigma(w, l) < 0.02


@pytest.mark.parametrize("w, l, words", [
    (0.499, 100.0, "W = 0.499 um lies outside"),
    (4.001, 100.0, "W = 4.001 um lies outside"),
    (1.0, 1.999, "L = 1.999 um lies outside"),
    (1.0, 2000.1, "L = 2000.1 um lies outside"),
])
def test_sizes_just_outside_are_refused(laws, w, l, words):
    with pytest.raises(MismatchError, match=words):
        laws["rppd"].sigma(w, l)


def test_length_outside_the_grid_is_refused(laws):
    with pytest.raises(MismatchError, match="needs L = "):
        laws["rppd"].length_um(10e6, 1.0)
    with pytest.raises(MismatchError, match="W = 0.45 um lies outside"):
        laws["rppd"].length_um(120e3, 0.45)


def test_unknown_resistor_is_refused(laws):
    with pytest.raises(MismatchError, match="unknown resistor 'rsil'"):
        laws["rsil"]


# ---------------------------------------------------------------- bad tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(MismatchError, match="cannot read"):
        resmismatch.load(tmp_path / "no_such_table.toml")


def test_table_without_the_generator_line_fails(tmp_path):
    path = edited_table(tmp_path, resmismatch.HEADER, "# resistor mismatch")
    with pytest.raises(MismatchError, match="does not name python -m amatchsizer resistor-mismatch"):
        resmismatch.load(path)


@pytest.mark.parametrize("old, new, words", [
    ("[rhigh]", "[rhigh", "not valid TOML"),
    ("sheet_ohm = 1360.0", 'sheet_ohm = "1360"', "sheet_ohm must be a number"),
    ("sheet_ohm = 1360.0", "sheet_ohm = -1360.0", "sheet_ohm must be positive"),
    ("widths_um = [0.5, 1.0", "widths_um = [1.0, 0.5", "widths_um must be a rising list"),
    ("[rhigh]", "[nores]", "unknown resistor 'nores'"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit must be 'ihp-sg13g2'"),
])
def test_garbled_tables_fail(tmp_path, old, new, words):
    with pytest.raises(MismatchError, match=words):
        resmismatch.load(edited_table(tmp_path, old, new))


# ---------------------------------------------------------------- the fit check

@pytest.mark.parametrize("fitted, fails", [(1.0999, False), (1.1001, True), (0.9001, False), (0.8999, True)])
def test_fit_check_limit(fitted, fails):
    args = ("rppd", "sigma", [(1.0, 10.0)], [1.0], [fitted], 0.10)
    if fails:
        with pytest.raises(FitError, match="misses 1 of 1 points by more than 10 %"):
            resmismatch.check_fit(*args)
    else:
        resmismatch.check_fit(*args)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_check_names_the_worst_point(order):
    points = [(1.0, 10.0), (2.0, 20.0), (4.0, 50.0)][::order]
    fitted = [1.2, 1.0, 0.7][::order]
    with pytest.raises(FitError, match=r"misses 2 of 3 .* worst W = 4 um L = 50 um \(0.7 against 1\)"):
        resmismatch.check_fit("rppd", "sigma", points, [1.0] * 3, fitted, 0.10)


def test_fit_recovers_a_hand_made_law():
    sizes = [(w, l) for w in (0.5, 1.0, 4.0) for l in (2.0, 20.0, 500.0)]
    w = np.array([s[0] for s in sizes])
    l = np.array([s[1] for s in sizes])
    nominal = 250 * l / (w + 0.02) + 60 / w
    law = resmismatch.ResistorLaw("rppd", 250.0, 60.0, 0.02, 2.0, 0.02, 0.01, (0.5, 4.0), (2.0, 500.0))
    rng = np.random.default_rng(5)
    samples = [law.nominal_ohm(*s) * (1 + law.sigma(*s) * rng.standard_normal(4000)) for s in sizes]
    fitted, _ = resmismatch.fit_device("rppd", sizes, nominal, samples)
    assert (fitted.sheet_ohm, fitted.end_ohm_um, fitted.dw_um) == pytest.approx((250, 60, 0.02), rel=1e-3)
    assert fitted.k_sheet_pct_um == pytest.approx(2.0, rel=0.05)

    # one size drawn 30 % wide
    samples[4] = nominal[4] * (1 + 1.3 * law.sigma(*sizes[4]) * rng.standard_normal(4000))
    with pytest.raises(FitError, match="the sigma fit misses"):
        resmismatch.fit_device("rppd", sizes, nominal, samples)


def test_plan_must_split_into_whole_decks():
    with pytest.raises(MismatchError, match="do not split"):
        Plan(instances=1500, per_deck=1000)
    with pytest.raises(MismatchError, match="unknown resistor 'nores'"):
        Plan(devices=("nores",))


# ---------------------------------------------------------------- generator runs

def test_table_is_the_same_for_one_and_two_workers(tmp_path):
    first = resmismatch.build(tmp_path / "one" / "table.toml", SMALL, workers=1)
    second = resmismatch.build(tmp_path / "two" / "table.toml", SMALL, workers=2)
    assert first.read_bytes() == second.read_bytes()
    assert set(resmismatch.load(first)) == {"rppd"}


@pytest.mark.parametrize("fake, plan, error, words", [
    ("ngspice_exits_1.sh", TINY, spice.SpiceError, "ended with code 1"),
    ("ngspice_writes_nothing.sh", TINY, spice.SpiceError, "no raw file"),
    ("ngspice_garbled_raw.sh", TINY, spice.SpiceError, "holds no data"),
    ("ngspice_lost_vector.sh", TINY, spice.SpiceError, r"no vector i\(v0\)"),
    ("ngspice_fails_on_rhigh.sh", Plan(widths=(1.0,), lengths=(10.0, 20.0), instances=20, per_deck=10),
     spice.SpiceError, "rhigh_typical.sp: ngspice ended with code 1"),
])
def test_a_failed_run_leaves_no_table(tmp_path, fake, plan, error, words):
    table = tmp_path / "table.toml"
    table.write_text("left by an earlier build")
    with pytest.raises(error, match=words):
        resmismatch.build(table, plan, workers=1, executable=str(CASES / fake))
    assert not table.exists()


@pytest.mark.parametrize("current, words", [
    ([-1e-5, -2e-5], "holds 2 points, expected one"),
    ([1e-5], "v0 carries 1e-05 A"),
    ([float("nan")], "v0 carries nan A"),
])
def test_odd_currents_are_refused(current, words):
    with pytest.raises(MismatchError, match=words):
        resmismatch.read_resistances({"i(v0)": np.array(current)}, 1, "deck")


def test_resistance_from_current():
    values = resmismatch.read_resistances({"i(v0)": np.array([-1e-5]), "i(v1)": np.array([-2e-5])}, 2, "deck")
    assert list(values) == pytest.approx([60e3, 30e3])


def test_command_takes_one_path(capsys):
    with pytest.raises(SystemExit):
        main(["resistor-mismatch", "a.toml", "b"])
    assert "resistor-mismatch takes 1 path, got 2" in capsys.readouterr().err


# ---------------------------------------------------------------- second simulations

# arm sizes off the fitting grid in both W and L, about 120 kOhm each
ARMS = {"rppd": (1.5, 120e3), "rhigh": (1.5, 120e3)}
DIVIDERS = 1000


def divider_deck(device, w, l, count, seed):
    lines = [
        f"* {device} dividers W = {w:g} um L = {l:.6g} um, second simulation of the mismatch table",
        f".lib {spice.models_dir() / 'cornerRES.lib'} res_typ_mismatch",
        ".temp 27",
        f".option seed={seed}",
        "vref ref 0 0.6",
    ]
    for k in range(count):
        # an ideal amplifier holds the tap at VREF, so o = VREF (1 + R1/R2)
        lines += [f"e{k} o{k} 0 ref f{k} 1e6",
                  f"xt{k} o{k} f{k} 0 {device} w={w:g}u l={l:.6g}u",
                  f"xb{k} f{k} 0 0 {device} w={w:g}u l={l:.6g}u"]
    names = [f"v(o{k})" for k in range(count)]
    lines += [".save " + " ".join(names[i:i + 8]) for i in range(0, count, 8)]
    lines += [".op", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("device", list(ARMS))
def test_divider_spread_matches_the_law(laws, tmp_path, device):
    w, r_arm = ARMS[device]
    law = laws[device]
    l = law.length_um(r_arm, w)
    assert w not in law_axis(device, "widths_um") and l not in law_axis(device, "lengths_um")

    raw = spice.run(divider_deck(device, w, l, DIVIDERS, 9001), tmp_path, "divider")
    vout = np.array([np.real(raw[f"v(o{k})"])[0] for k in range(DIVIDERS)])
    measured = np.std(vout, ddof=1)
    predicted = 0.6 * math.sqrt(2) * law.sigma(w, l)
    print(f"{device} W = {w} um L = {l:.1f} um: sigma(VOUT) {1e3 * measured:.4f} mV, "
          f"law {1e3 * predicted:.4f} mV, mean {vout.mean():.5f} V")
    assert abs(vout.mean() - 1.2) < 1e-3
    assert measured == pytest.approx(predicted, rel=0.15)


@pytest.mark.parametrize("device", list(ARMS))
def test_nominal_resistance_matches_the_law(laws, tmp_path, device):
    w, r_arm = ARMS[device]
    l = laws[device].length_um(r_arm, w)
    deck = "\n".join([
        f"* {device} W = {w:g} um L = {l:.6g} um, second simulation of the nominal law",
        f".lib {spice.models_dir() / 'cornerRES.lib'} res_typ",
        ".temp 27",
        "i1 0 a 5u",
        f"x1 a 0 0 {device} w={w:g}u l={l:.6g}u",
        ".op", ".end", ""])
    measured = np.real(spice.run(deck, tmp_path, "nominal")["v(a)"])[0] / 5e-6
    print(f"{device} W = {w} um L = {l:.1f} um: {measured:.0f} ohm against {r_arm:.0f} ohm")
    assert measured == pytest.approx(r_arm, rel=0.02)


def law_axis(device, key):
    import tomllib

    return tomllib.loads(TABLE.read_text())[device][key]
