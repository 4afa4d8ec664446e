import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from amatchsizer import benchrun, noise, regulator

from conftest import BENCHES, CASES, NETLIST, ROOT, SIZING

LIMITS = ROOT / "signoff" / "ldo.limits.toml"

# the sources of the case file add up to its onoise_total
CASE_TOTAL_V = 7.616758e-05


def run_at(folder, vout=1.2):
    return benchrun.Run(Path(folder), 2.5, {"vout": vout})


def write_run(folder, total_v=CASE_TOTAL_V, vout=1.2):
    """A noise bench's three files: a flat density that integrates to total_v, and the case file."""
    freq = benchrun.noise_frequencies()
    level = total_v / math.sqrt(freq[-1] - freq[0])
    np.savetxt(folder / benchrun.NOISE_DENSITY_FILE, np.column_stack([freq, np.full(freq.size, level)]))
    (folder / benchrun.NOISE_OP_FILE).write_text(f" 0.00000000e+00  {vout:.8e}\n")
    shutil.copy(CASES / "noise_integrated.txt", folder / benchrun.NOISE_INTEGRATED_FILE)


def corner(name):
    return {c.name: c for c in regulator.limits_corners(LIMITS)}[name]


# ---------------------------------------------------------------- integration

def test_band_power_of_flat_and_falling_densities_matches_the_closed_forms():
    freq = benchrun.noise_frequencies()
    assert benchrun.band_power(freq, np.full(freq.size, 4e-16)) == pytest.approx(4e-16 * (1e6 - 10), rel=1e-12)
    assert benchrun.band_power(freq, 1e-12 / freq) == pytest.approx(1e-12 * math.log(1e5), rel=1e-12)
    assert benchrun.band_power(freq, 1e-9 / freq ** 2) == pytest.approx(1e-9 * (0.1 - 1e-6), rel=1e-12)


@pytest.mark.parametrize("freq, density, message", [
    ([10.0, 100.0], [1.0, -1.0], "negative"),
    ([10.0, 100.0], [1.0, math.nan], "not finite"),
    ([100.0, 10.0], [1.0, 1.0], "rise"),
    ([10.0], [1.0], "two or more"),
])
def test_band_power_of_a_bad_density_fails(freq, density, message):
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.band_power(freq, density)


# ---------------------------------------------------------------- reading the bench

def test_noise_figures_of_a_known_run(tmp_path):
    write_run(tmp_path)
    figures, lines = benchrun.noise_figures(run_at(tmp_path))
    assert figures == {"noise_uvrms": pytest.approx(76.16758, rel=1e-6)}
    assert lines[1:] == ["noise contributor 1: M2 (2 units) 52.92 uVrms (48.3 %)",
                         "noise contributor 2: R1 50.01 uVrms (43.1 %)",
                         "noise contributor 3: M4 22.36 uVrms (8.6 %)",
                         "noise contributor 4: CC 0.00 uVrms (0.0 %)"]
    assert all("=" not in line for line in lines)


@pytest.mark.parametrize("scale, passes", [(1.019, True), (1.021, False), (0.981, True), (0.979, False)])
def test_ngspice_total_against_the_density(tmp_path, scale, passes):
    write_run(tmp_path, total_v=CASE_TOTAL_V * scale)
    if passes:
        benchrun.noise_figures(run_at(tmp_path))
    else:
        with pytest.raises(benchrun.BenchError, match="integral of the density"):
            benchrun.noise_figures(run_at(tmp_path))


def test_sources_that_do_not_add_up_fail(tmp_path):
    write_run(tmp_path)
    path = tmp_path / benchrun.NOISE_INTEGRATED_FILE
    path.write_text(path.read_text().replace("xm4_1.nsg13_hv_nmos_idid = 2.000000e-05",
                                             "xm4_1.nsg13_hv_nmos_idid = 4.000000e-05"))
    with pytest.raises(benchrun.BenchError, match="sum of the sources"):
        benchrun.noise_figures(run_at(tmp_path))


@pytest.mark.parametrize("damage, message", [
    ("density missing", "wrote no noise_density"),
    ("density garbled", "not a table of numbers"),
    ("density nan", "not finite"),
    ("density short", "not on the grid"),
    ("density zero", "not positive"),
    ("integrals missing", "wrote no noise_integrated"),
    ("integrals garbled", "unread line"),
    ("integrals word", "not a number"),
    ("total nan", "not finite"),
    ("total missing", "0 values of onoise_total"),
    ("total zero", "not positive"),
    ("op missing", "wrote no noise_op"),
    ("op moved", "operating point"),
])
def test_damaged_noise_run_fails(tmp_path, damage, message):
    write_run(tmp_path, vout=1.202 if damage == "op moved" else 1.2)
    density = tmp_path / benchrun.NOISE_DENSITY_FILE
    integrals = tmp_path / benchrun.NOISE_INTEGRATED_FILE
    data = np.loadtxt(density)
    text = integrals.read_text()
    if damage == "density missing":
        density.unlink()
    elif damage == "density garbled":
        density.write_text(density.read_text().replace("e", "x", 3))
    elif damage == "density nan":
        data[7, 1] = math.nan
        np.savetxt(density, data)
    elif damage == "density short":
        np.savetxt(density, data[:-1])
    elif damage == "density zero":
        data[:, 1] = 0.0
        np.savetxt(density, data)
    elif damage == "integrals missing":
        integrals.unlink()
    elif damage == "integrals garbled":
        integrals.write_text(text + "Warning: noise integral cut short\n")
    elif damage == "integrals word":
        integrals.write_text(text.replace("onoise_total = 7.616758e-05", "onoise_total = seven"))
    elif damage == "total nan":
        integrals.write_text(text.replace("onoise_total = 7.616758e-05", "onoise_total = nan"))
    elif damage == "total missing":
        integrals.write_text(text.replace("onoise_total = 7.616758e-05\n", ""))
    elif damage == "total zero":
        integrals.write_text(text.replace("onoise_total = 7.616758e-05", "onoise_total = 0.000000e+00"))
    elif damage == "op missing":
        (tmp_path / benchrun.NOISE_OP_FILE).unlink()
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.noise_figures(run_at(tmp_path))


@pytest.mark.parametrize("instance, device", [
    ("n.x1.xm2_3.nsg13_hv_pmos", "M2"), ("n.x1.xm21_13.nsg13_hv_nmos", "M21"),
    ("n.x1.xr1.nr1", "R1"), ("r.x1.xcc_1.r1", "CC"), ("n.x1.xmp_16.nsg13_hv_pmos", "MP"),
])
def test_device_name_drops_the_unit_index(instance, device):
    assert benchrun.device_name(instance) == device


@pytest.mark.parametrize("power", [{"M2": 3e-9, "R1": 1e-9, "M4": 2e-9},
                                   {"M4": 2e-9, "R1": 1e-9, "M2": 3e-9}])
def test_largest_contributors_in_either_order(power):
    assert benchrun.largest(power, 2) == [("M2", 3e-9), ("M4", 2e-9)]
    assert [name for name, _ in benchrun.largest(power)] == ["M2", "M4", "R1"]


# ---------------------------------------------------------------- hand estimate

def test_referred_total_of_a_made_up_device_set():
    # 2^2 / (1e-4)^2 * (1e-24 + 1e-22 / f) = 4e-16 + 4e-14 / f V^2/Hz, so over 10 Hz to 1 MHz
    # 4e-16 * 999990 + 4e-14 * ln(1e5) = 3.99996e-10 + 4.605170e-13 = 4.0045652e-10 V^2
    freq = benchrun.noise_frequencies()
    total = noise.referred_total(freq, [np.full(freq.size, 1e-24), 1e-22 / freq], 1e-4, 2.0)
    assert total == pytest.approx(20.011410e-6, rel=1e-6)


def made_up_summary(current=2e-6):
    sizes = {name: {"device": "sg13_hv_nmos", "w_um": 8.0, "l_um": 1.0, "instances": 2}
             for names in noise.GROUPS.values() for name in names}
    bias = {name: {"id_a": current, "vds_v": -0.5} for name in sizes}
    return {"regulator": {"devices": sizes, "typical": {"devices": bias}}}


def test_first_stage_of_a_made_up_sizing():
    devices = noise.first_stage(made_up_summary())
    assert [d.name for d in devices] == ["M2", "M3", "M4", "M5", "M8", "M9"]
    assert devices[0] == noise.Device("M2", "sg13_hv_nmos", 4.0, 1.0, 2, 2e-6, 0.5)


@pytest.mark.parametrize("summary, message", [
    ({"regulator": {}}, "lacks"),
    ({"regulator": {"devices": {}, "typical": {"devices": {}}}}, "lacks"),
    (made_up_summary(current="high"), "lacks"),
    (made_up_summary(current=0.0), "not a sized"),
])
def test_first_stage_of_a_garbled_sizing_fails(summary, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.first_stage(summary)


def test_estimate_without_ngspice_fails(tmp_path):
    summary = json.loads(SIZING.read_text())
    header = benchrun.header(corner("typical"), {})
    with pytest.raises(benchrun.BenchError, match="cannot start"):
        noise.estimate(summary, header, tmp_path, executable=str(tmp_path / "no_such_ngspice"))


def test_unreachable_drain_current_fails(tmp_path):
    device = noise.Device("M4", "sg13_hv_nmos", 9.5, 10.0, 4, 1.0, 0.35)
    with pytest.raises(benchrun.BenchError, match="vgs"):
        noise.drain_noise(device, benchrun.header(corner("typical"), {}), tmp_path)


# ---------------------------------------------------------------- the bench on the schematic

@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    """One run of the noise bench at the typical corner, 0.1 mA, 50 pF."""
    bench = BENCHES / "noise.spice"
    if not bench.is_file() or not NETLIST.is_file():
        pytest.fail("make benches must run before the tests")
    header = benchrun.header(corner("typical"), {"iload": 1e-4, "cload": 50e-12})
    result = benchrun.run(bench, header, NETLIST, tmp_path_factory.mktemp("noise"))
    return result, *benchrun.noise_figures(result), header


def test_bench_total_against_ngspice_and_its_sources(typical_run):
    result, figures, lines, _ = typical_run
    integrals = benchrun.noise_integrals(result.folder / benchrun.NOISE_INTEGRATED_FILE)
    total = dict(integrals)["onoise_total"]
    assert figures["noise_uvrms"] == pytest.approx(1e6 * total, rel=0.02)
    assert re.fullmatch(r"noise contributor 1: M[23] \(4 units\) [\d.]+ uVrms \([\d.]+ %\)", lines[1])

    # PSP gives both kinds of channel noise for both device types, and rppd its own
    named = {}
    for name, value in integrals:
        named[name] = named.get(name, 0.0) + value
    for source in ("xm2_1.nsg13_hv_pmos_flicker", "xm2_1.nsg13_hv_pmos_idid",
                   "xm4_1.nsg13_hv_nmos_flicker", "xm4_1.nsg13_hv_nmos_idid", "xr1.nr1_body thermal noise"):
        assert named[f"onoise_total_n.x1.{source}"] > 1e-7


def test_hand_estimate_against_the_bench(typical_run, tmp_path):
    _, figures, _, header = typical_run
    outcome = noise.estimate(json.loads(SIZING.read_text()), header, tmp_path)
    # gm1 from the one-device run at the sizing's own typical bias
    typical = json.loads(SIZING.read_text())["regulator"]["typical"]["devices"]["M2"]
    assert outcome.gm1_s == pytest.approx(typical["gm_s"], rel=0.03)
    ratio = 1e6 * outcome.total_v / figures["noise_uvrms"]
    assert 1 / 1.5 <= ratio <= 1.5


def test_hand_estimate_against_the_same_devices_in_the_bench(typical_run, tmp_path):
    result, _, _, header = typical_run
    outcome = noise.estimate(json.loads(SIZING.read_text()), header, tmp_path)
    power, _ = benchrun.noise_sources(benchrun.noise_integrals(result.folder / benchrun.NOISE_INTEGRATED_FILE))
    names = [name for group in noise.GROUPS.values() for name in group]
    bench = math.sqrt(sum(power[name] for name in names))
    assert 1 / 1.5 <= outcome.total_v / bench <= 1.5
