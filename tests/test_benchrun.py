import math
from pathlib import Path

import numpy as np
import pytest

from amatchsizer import benchrun, loop, regulator

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"

BENCH = """* loop: testbench netlisted by xschem from loop.sch
**.subckt loop
x1 vin vout vsense vref 0 n2 pg ldo
Vin vin 0 {vdd}
.param iload=0
.control
op
.endc
**.ends
.subckt ldo VIN VOUT VSENSE VREF VSS N2 PG
R1 VIN VOUT 1k
.ends
.end
"""


# ---------------------------------------------------------------- bench netlist

def test_bench_parts_drop_the_cell_copy_and_keep_the_control_block():
    circuit, control = benchrun.bench_parts(BENCH)
    assert "R1 VIN VOUT" not in circuit and ".subckt ldo" not in circuit
    assert "Vin vin 0 {vdd}" in circuit and ".param iload=0" in circuit
    assert control.splitlines() == [".control", "op", ".endc"]
    assert "* loop" not in circuit and ".end" not in circuit.split()


@pytest.mark.parametrize("old, new, message", [
    (".endc\n", "", "no .endc"),
    (".control\nop\n.endc\n", "", "no control block"),
    ("Vin vin 0 {vdd}\n", "Vdd vin 0 {vdd}\n", "no source Vin"),
    ("R1 VIN VOUT 1k\n.ends\n", "R1 VIN VOUT 1k\n", "no .ends"),
    ("R1 VIN VOUT 1k\n", ".subckt inner a b\n", "inside .subckt"),
    (".endc\n", ".endc\n.control\nop\n.endc\n", "more than one control block"),
])
def test_garbled_bench_fails(old, new, message):
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.bench_parts(BENCH.replace(old, new, 1))


# ---------------------------------------------------------------- header and node sets

def test_last_parameter_holds():
    assert benchrun.parameter(".param vdd=3.3\n.param iload=0\n.param vdd=1.8\n", "vdd") == 1.8


@pytest.mark.parametrize("text, message", [(".param iload=0\n", "no .param vdd"),
                                           (".param vdd=high\n", "not a number")])
def test_missing_or_garbled_parameter_fails(text, message):
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.parameter(text, "vdd")


def test_header_of_a_limits_corner():
    corner = {c.name: c for c in regulator.limits_corners(LIMITS)}["slow_cold"]
    text = benchrun.header(corner, {"iload": 1e-4, "cload": 1e-10})
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text and ".temp -40" in text
    assert benchrun.parameter(text, "vdd") == 1.8 and benchrun.parameter(text, "cload") == 1e-10


def test_header_with_unlike_passive_sections_fails():
    corner = regulator.Corner("mixed", "ss", 120.0, 1.8, "wcs", "bcs")
    with pytest.raises(benchrun.BenchError, match="differ"):
        benchrun.header(corner, {})


def test_node_sets_from_a_sweep():
    text = "* Intermediate Transient Solution\n.ic v(x1.vbn) = 0.779541\n.ic v(vout) = 1.2001\n"
    lines, voltages = benchrun.node_sets(text)
    assert voltages == {"x1.vbn": 0.779541, "vout": 1.2001}
    assert lines.splitlines() == [".nodeset v(x1.vbn)=0.779541", ".nodeset v(vout)=1.2001"]


@pytest.mark.parametrize("text, message", [
    (".ic v(vout) = 1.2\n.ic i(vin) = 1e-3\n", "unread line"),
    (".ic v(vout) = many\n", "not a number"),
    (".ic v(x1.vbn) = 0.78\n", "no v\\(vout\\)"),
    ("", "no v\\(vout\\)"),
])
def test_garbled_node_file_fails(text, message):
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.node_sets(text)


# ---------------------------------------------------------------- ngspice runs

def test_ngspice_that_exits_with_an_error_fails(tmp_path):
    with pytest.raises(benchrun.BenchError, match="code 1"):
        benchrun.ngspice("* deck\n.end\n", tmp_path, "bench", str(CASES / "ngspice_exits_1.sh"))


def test_error_in_the_log_fails_though_ngspice_exits_0(tmp_path):
    deck = "* deck\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(benchrun.BenchError, match="reported"):
        benchrun.ngspice(deck, tmp_path, "bench")


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(benchrun.BenchError, match="cannot start"):
        benchrun.ngspice("* deck\n.end\n", tmp_path, "bench", str(tmp_path / "no_such_ngspice"))


# ---------------------------------------------------------------- loop figures

def three_poles(freq, k=1000.0, poles_hz=(1e3, 1e6, 3e6)):
    s = 1j * freq
    t = k * np.ones_like(s)
    for p in poles_hz:
        t = t / (1 + s / p)
    return t


def write_loop(folder, freq, gains, vout=1.2):
    """Both injections of each probe with Tv = Ti = 2 T + 1, which Middlebrook's
    combination returns as T."""
    (folder / "loop_op.txt").write_text(f" 0.00000000e+00  {vout:.8e}\n")
    one, zero = np.ones_like(freq), np.zeros_like(freq)
    for probe, (voltage, current) in benchrun.LOOP_FILES.items():
        each = 2.0 * gains[probe] + 1.0
        v_data = np.column_stack([freq, -each.real, -each.imag, freq, one, zero, freq, one, zero])
        i_branch = -1.0 / (1.0 + each)
        i_data = np.column_stack([freq, one, zero, freq, one, zero, freq, i_branch.real, i_branch.imag])
        np.savetxt(folder / voltage, v_data)
        np.savetxt(folder / current, i_data)


def run_at(folder, vout=1.2):
    return benchrun.Run(folder, 1.8, {"vout": vout})


def test_loop_gains_return_each_probe(tmp_path):
    freq = benchrun.frequencies()
    gains = {"A": three_poles(freq), "B": three_poles(freq, 30.0, (1e5, 3e7, 1e8))}
    write_loop(tmp_path, freq, gains)
    found_freq, found = benchrun.loop_gains(run_at(tmp_path))
    assert np.allclose(found_freq, freq)
    for probe in "AB":
        assert np.allclose(found[probe], gains[probe], rtol=1e-6)
    figures = benchrun.loop_figures(found_freq, found)
    expected = loop.margins(freq, gains["A"])
    assert figures["pm_deg"] == pytest.approx(expected.phase_margin)
    assert figures["crossover_hz"] == pytest.approx(expected.crossover_hz)
    assert figures["gm_db"] == pytest.approx(expected.gain_margin_db)
    assert figures["pm_n2_deg"] == pytest.approx(loop.margins(freq, gains["B"]).phase_margin)
    assert figures["dc_loop_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_probe_without_a_minus_180_crossing_prints_no_gain_margin(tmp_path):
    freq = benchrun.frequencies()
    gains = {"A": three_poles(freq), "B": three_poles(freq, 30.0, (1e5,))}
    figures = benchrun.loop_figures(freq, gains)
    assert "gm_n2_db" not in figures and "f180_n2_hz" not in figures and "gm_db" in figures
    notes = benchrun.notes(figures)
    assert len(notes) == 1 and "N2-PG" in notes[0] and "=" not in notes[0]


@pytest.mark.parametrize("offset, passes", [(0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_operating_point_must_be_the_sweeps(tmp_path, offset, passes):
    freq = benchrun.frequencies()
    write_loop(tmp_path, freq, {"A": three_poles(freq), "B": three_poles(freq)}, vout=1.2 + offset)
    if passes:
        benchrun.loop_gains(run_at(tmp_path))
    else:
        with pytest.raises(benchrun.BenchError, match="operating point"):
            benchrun.loop_gains(run_at(tmp_path))


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "columns", "grid", "nan"])
def test_damaged_loop_data_fails(tmp_path, damage):
    freq = benchrun.frequencies()
    write_loop(tmp_path, freq, {"A": three_poles(freq), "B": three_poles(freq)})
    path = tmp_path / benchrun.LOOP_FILES["B"][1]
    data = np.loadtxt(path)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e", "x", 5))
    elif damage == "short":
        np.savetxt(path, data[:-1])
    elif damage == "columns":
        np.savetxt(path, data[:, :6])
    elif damage == "grid":
        data[:, [0, 3, 6]] *= 1.01
        np.savetxt(path, data)
    else:
        data[7, 4] = np.nan
        np.savetxt(path, data)
    with pytest.raises(benchrun.BenchError):
        benchrun.loop_gains(run_at(tmp_path))


def test_missing_operating_point_fails(tmp_path):
    freq = benchrun.frequencies()
    write_loop(tmp_path, freq, {"A": three_poles(freq), "B": three_poles(freq)})
    (tmp_path / "loop_op.txt").write_text("")
    with pytest.raises(benchrun.BenchError, match="operating-point"):
        benchrun.loop_gains(run_at(tmp_path))


# ---------------------------------------------------------------- load-step figures

PULSE = benchrun.Pulse(0.1e-3, 10e-3, 10e-6, 1e-6, 1e-6, 39e-6)


def step_wave(dip=0.07, peak=0.12, heavy=1.1995, settle=0.0, stop=90e-6):
    """VOUT at 1.2 V, heavy once the rising edge ends and 1.2 V again after the falling one, a
    narrow dip and peak just after each edge, and an optional late error on the high-load hold."""
    time = np.linspace(0.0, stop, 9001)
    vout = np.where(time < 11e-6, 1.2, heavy)
    vout = np.where(time >= 51e-6, 1.2, vout)
    vout = vout - dip * np.exp(-(time - 11.5e-6) ** 2 / 1e-13) + peak * np.exp(-(time - 51.5e-6) ** 2 / 1e-13)
    vout = vout + settle * ((time >= 35e-6) & (time < 45e-6))
    gate = np.where((time > 10e-6) & (time < 51e-6), 0.7, 1.3)
    return time, vout, gate


def write_step(folder, wave):
    time, vout, gate = wave
    np.savetxt(folder / benchrun.STEP_FILE, np.column_stack([time, vout, time, gate]))


def test_step_figures_of_a_known_wave(tmp_path):
    write_step(tmp_path, step_wave())
    figures = benchrun.step_figures(run_at(tmp_path), PULSE)
    assert figures["undershoot_mv"] == pytest.approx(1e3 * (1.2 - (1.1995 - 0.07)), abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(1e3 * (1.2 + 0.12 - 1.1995), abs=0.05)
    assert figures["vout_heavy_v"] == pytest.approx(1.1995)
    assert figures["settle_mv"] < 0.01
    assert figures["n2_min_v"] == pytest.approx(0.7)


def test_edges_are_not_swapped(tmp_path):
    write_step(tmp_path, step_wave(dip=0.02, peak=0.14))
    figures = benchrun.step_figures(run_at(tmp_path), PULSE)
    assert figures["undershoot_mv"] < figures["overshoot_mv"]
    write_step(tmp_path, step_wave(dip=0.14, peak=0.02))
    figures = benchrun.step_figures(run_at(tmp_path), PULSE)
    assert figures["undershoot_mv"] > figures["overshoot_mv"]


@pytest.mark.parametrize("settle_mv", [4.9, 5.1])
def test_late_error_is_read_as_settling(tmp_path, settle_mv):
    write_step(tmp_path, step_wave(settle=settle_mv * 1e-3))
    figures = benchrun.step_figures(run_at(tmp_path), PULSE)
    assert figures["settle_mv"] == pytest.approx(settle_mv, abs=0.01)
    assert figures["settle_rise_mv"] == pytest.approx(settle_mv, abs=0.01)


@pytest.mark.parametrize("damage, message", [
    ("short", "too soon"), ("order", "does not rise"), ("missing", "no loadstep"), ("start", "operating point"),
])
def test_damaged_step_data_fails(tmp_path, damage, message):
    time, vout, gate = step_wave(stop=55e-6 if damage == "short" else 90e-6)
    if damage == "order":
        time[100], time[101] = time[101], time[100]
    if damage == "start":
        vout[0] += 0.01
    write_step(tmp_path, (time, vout, gate))
    if damage == "missing":
        (tmp_path / benchrun.STEP_FILE).unlink()
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.step_figures(run_at(tmp_path), PULSE)


def test_load_pulse_of_the_bench():
    bench = (ROOT / "benches" / "loadstep.sch").read_text()
    line = next(part for part in bench.split("{") if "pulse(" in part)
    text = "* t\nIload vout 0 " + line[line.index("pulse("):line.index(")") + 1] + "\n"
    pulse = benchrun.load_pulse(text)
    assert (pulse.low, pulse.high) == (pytest.approx(0.1e-3), pytest.approx(10e-3))
    (rise, rise_end), (fall, fall_end) = pulse.edges
    assert rise_end - rise == pytest.approx(1e-6) and fall_end - fall == pytest.approx(1e-6)
    assert fall > rise_end + benchrun.SETTLE_AFTER_S


@pytest.mark.parametrize("text, message", [
    ("* t\nIload vout 0 10m\n", "no Iload pulse"),
    ("* t\nIload vout 0 pulse(0.1m 10m 10u 1u)\n", "4 values"),
    ("* t\nIload vout 0 pulse(0.1m 10m 10u 1u 1u 3x9u 1)\n", "not a SPICE number"),
])
def test_garbled_load_pulse_fails(text, message):
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.load_pulse(text)


@pytest.mark.parametrize("word, value", [("10u", 10e-6), ("0.1m", 1e-4), ("2meg", 2e6), ("5", 5.0),
                                         ("1e-3", 1e-3), ("50p", 50e-12), ("3.3v", 3.3)])
def test_spice_numbers(word, value):
    assert benchrun.spice_number(word) == pytest.approx(value)


# ---------------------------------------------------------------- one run on transistors

def test_loop_bench_on_the_schematic(tmp_path):
    """One point of the loop bench from the supply sweep to both probes' figures."""
    bench = ROOT / "build" / "benches" / "loop.spice"
    netlist = ROOT / "build" / "netlist" / "ldo.spice"
    if not bench.is_file() or not netlist.is_file():
        pytest.fail("make benches must run before the tests")
    corner = {c.name: c for c in regulator.limits_corners(LIMITS)}["slow_cold"]
    header = benchrun.header(corner, {"iload": 1e-4, "cload": 100e-12})
    result = benchrun.run(bench, header, netlist, tmp_path)
    assert abs(result.swept["vout"] - 1.2) < 0.01
    figures = benchrun.loop_figures(*benchrun.loop_gains(result))
    assert 30.0 < figures["pm_deg"] < 90.0 and 1e5 < figures["crossover_hz"] < 2e6
    assert 30.0 < figures["pm_n2_deg"] < 90.0 and 1e6 < figures["crossover_n2_hz"] < 3e7
    assert math.isfinite(figures["dc_loop_gain_db"])
