import math
from pathlib import Path

import numpy as np
import pytest

from amatchsizer import benchrun, loop, regulator

from conftest import BENCHES, NETLIST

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
    bench = BENCHES / "loop.spice"
    if not bench.is_file() or not NETLIST.is_file():
        pytest.fail("make benches must run before the tests")
    corner = {c.name: c for c in regulator.limits_corners(LIMITS)}["slow_cold"]
    header = benchrun.header(corner, {"iload": 1e-4, "cload": 100e-12})
    result = benchrun.run(bench, header, NETLIST, tmp_path)
    assert abs(result.swept["vout"] - 1.2) < 0.01
    figures = benchrun.loop_figures(*benchrun.loop_gains(result))
    assert 30.0 < figures["pm_deg"] < 90.0 and 1e5 < figures["crossover_hz"] < 2e6
    assert 30.0 < figures["pm_n2_deg"] < 90.0 and 1e6 < figures["crossover_n2_hz"] < 3e7
    assert math.isfinite(figures["dc_loop_gain_db"])


# ---------------------------------------------------------------- start-up figures

RAMP_END = 10e-6


def start_wave(peak=1.3, peak_at=15e-6, bump=0.0, bump_at=3e-6, tail_on=6e-6, stop=110e-6, vth=0.6,
               hold=None, core=0.0):
    """VIN ramping to 3.3 V in 10 us, VOUT settling at 1.2 V with one peak, the pass gate
    0.3 V below VIN plus an optional bump of its source-gate voltage, and the tail stepping
    from zero to 4 uA at tail_on."""
    time = np.linspace(0.0, stop, 11001)
    vin = np.minimum(time / RAMP_END, 1.0) * 3.3
    vout = np.minimum(time / RAMP_END, 1.0) * 1.2 + (peak - 1.2) * np.exp(-(time - peak_at) ** 2 / 1e-12)
    gate = vin - 0.3 - bump * np.exp(-(time - bump_at) ** 2 / 1e-15)
    tail = np.where(time >= tail_on, 4e-6, 0.0)
    threshold = np.full_like(time, vth)
    vectors = [vout, vin, gate, tail, threshold]
    if hold is not None:
        vectors.append(np.where(time < hold, core, 0.7))
    return time, vectors


def write_start(folder, wave):
    time, vectors = wave
    np.savetxt(folder / benchrun.START_FILE, np.column_stack([c for v in vectors for c in (time, v)]))


def test_start_figures_of_a_known_wave(tmp_path):
    write_start(tmp_path, start_wave(bump=0.2))
    figures = benchrun.start_figures(run_at(tmp_path), RAMP_END)
    assert figures["vout_end"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vout_peak"] == pytest.approx(1.3, abs=1e-4)
    assert figures["pass_vsg_tail_off_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["pass_off_margin_mv"] == pytest.approx(100.0, abs=1.0)
    assert figures["tail_ua"] == pytest.approx(4.0)


@pytest.mark.parametrize("bump_at, counted", [(5.9e-6, True), (6.1e-6, False)])
def test_source_gate_voltage_counts_only_while_the_tail_is_off(tmp_path, bump_at, counted):
    write_start(tmp_path, start_wave(bump=0.4, bump_at=bump_at))
    figures = benchrun.start_figures(run_at(tmp_path), RAMP_END)
    assert (figures["pass_vsg_tail_off_v"] > 0.6) == counted


@pytest.mark.parametrize("share, off", [(0.49, True), (0.51, False)])
def test_tail_counts_as_off_below_half_its_final_current(tmp_path, share, off):
    time, vectors = start_wave(bump=0.4, bump_at=4e-6, tail_on=20e-6)
    vectors[3] = np.where((time >= 3e-6) & (time < 20e-6), share * 4e-6, vectors[3])
    write_start(tmp_path, (time, vectors))
    figures = benchrun.start_figures(run_at(tmp_path), RAMP_END)
    assert (figures["pass_vsg_tail_off_v"] > 0.6) == off


@pytest.mark.parametrize("first, second", [(0.45, 0.3), (0.3, 0.45)])
def test_largest_source_gate_voltage_is_taken_in_either_order(tmp_path, first, second):
    time, vectors = start_wave()
    vectors[2] = vectors[1] - 0.2 - first * np.exp(-(time - 2e-6) ** 2 / 1e-13) \
        - second * np.exp(-(time - 4e-6) ** 2 / 1e-13)
    write_start(tmp_path, (time, vectors))
    figures = benchrun.start_figures(run_at(tmp_path), RAMP_END)
    assert figures["pass_vsg_tail_off_v"] == pytest.approx(0.2 + max(first, second), abs=2e-3)


def test_peak_after_the_reading_is_not_counted(tmp_path):
    write_start(tmp_path, start_wave(peak=1.5, peak_at=115e-6, stop=120e-6))
    figures = benchrun.start_figures(run_at(tmp_path), RAMP_END)
    assert figures["vout_peak"] < 1.21


def test_held_core_is_released_and_started(tmp_path):
    write_start(tmp_path, start_wave(stop=160.1e-6, hold=60e-6, core=0.049, tail_on=60.5e-6))
    figures = benchrun.start_figures(run_at(tmp_path), RAMP_END, (60e-6, 60.1e-6))
    assert figures["start_us"] == pytest.approx(0.5, abs=0.02)
    assert figures["vout_end"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("damage, message", [
    ("core", "not held"), ("short", "before VOUT is read"), ("missing", "no startup"),
    ("order", "does not rise"), ("columns", "columns"), ("awake", "never off"),
])
def test_damaged_start_data_fails(tmp_path, damage, message):
    release = (60e-6, 60.1e-6)
    wave = start_wave(stop=150e-6 if damage == "short" else 160.1e-6, hold=60e-6,
                      core=0.051 if damage == "core" else 0.0,
                      tail_on=0.0 if damage == "awake" else 60.5e-6)
    time, vectors = wave
    if damage == "order":
        time[100], time[101] = time[101], time[100]
    if damage == "columns":
        vectors.pop()
    write_start(tmp_path, (time, vectors))
    if damage == "missing":
        (tmp_path / benchrun.START_FILE).unlink()
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.start_figures(run_at(tmp_path), RAMP_END, release)


def test_core_that_never_wakes_reads_the_whole_run_as_off(tmp_path):
    time, vectors = start_wave(stop=160.1e-6, hold=60e-6, bump=0.5, bump_at=100e-6)
    vectors[3] = np.zeros_like(time)
    write_start(tmp_path, (time, vectors))
    figures = benchrun.start_figures(run_at(tmp_path), RAMP_END, (60e-6, 60.1e-6))
    assert "start_us" not in figures and figures["pass_vsg_tail_off_v"] == pytest.approx(0.8, abs=0.02)


def test_start_events_of_the_benches():
    ramp = (ROOT / "benches" / "startup.sch").read_text().replace("\\", "")
    line = "* t\nVin vin 0 " + ramp[ramp.index("pwl("):ramp.index(")", ramp.index("pwl(")) + 1] + "\n"
    assert benchrun.start_events(line, 3.3) == (pytest.approx(10e-6), None)
    dip = "* t\nVin vin 0 pwl(0 0 10u {vdd} 110u {vdd} 120u 0.5 220u 0.5 230u {vdd})\n"
    assert benchrun.start_events(dip, 1.8)[0] == pytest.approx(230e-6)
    held = line + "Vhold hold 0 pwl(0 1 60u 1 60.1u 0)\n"
    assert benchrun.start_events(held, 1.8)[1] == (pytest.approx(60e-6), pytest.approx(60.1e-6))


@pytest.mark.parametrize("text, message", [
    ("* t\nVin vin 0 {vdd}\n", "no Vin pwl"),
    ("* t\nVin vin 0 pwl(0 0 10u)\n", "pairs"),
    ("* t\nVin vin 0 pwl(0 0 10u 1 5u 2)\n", "do not rise"),
    ("* t\nVin vin 0 pwl(0 0 10u {vdd} 20u {vbat})\n", "not a SPICE number"),
])
def test_garbled_start_events_fail(text, message):
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.start_events(text, 1.8)


# ---------------------------------------------------------------- line-step figures

LINE = benchrun.Pulse(1.8, 3.3, 10e-6, 1e-6, 1e-6, 49e-6)


def line_wave(rise=0.9, fall=1.0, high=1.2002, settle=0.0, early_dip=0.0, stop=110e-6):
    """VOUT at 1.2 V, high once the rising edge ends, a peak after the rising edge and a dip
    after the falling one, an optional late error, and an optional dip before the falling edge."""
    time = np.linspace(0.0, stop, 11001)
    vin = np.interp(time, [0, 10e-6, 11e-6, 60e-6, 61e-6, stop], [1.8, 1.8, 3.3, 3.3, 1.8, 1.8])
    vout = np.where((time >= 11e-6) & (time < 61e-6), high, 1.2)
    vout = vout + rise * np.exp(-(time - 11.5e-6) ** 2 / 1e-14) - fall * np.exp(-(time - 61.5e-6) ** 2 / 1e-14)
    vout = vout + settle * ((time >= 35e-6) & (time < 45e-6)) - early_dip * np.exp(-(time - 40e-6) ** 2 / 1e-14)
    return time, vout, vin, vin - 0.4


def write_line(folder, wave):
    time, *vectors = wave
    np.savetxt(folder / benchrun.LINE_FILE, np.column_stack([c for v in vectors for c in (time, v)]))


def test_line_figures_of_a_known_wave(tmp_path):
    write_line(tmp_path, line_wave())
    figures = benchrun.line_figures(run_at(tmp_path), LINE)
    assert figures["deviation_rise_mv"] == pytest.approx(900.0, abs=0.5)
    assert figures["deviation_fall_mv"] == pytest.approx(1000.2, abs=0.5)
    assert figures["deviation_mv"] == pytest.approx(figures["deviation_fall_mv"])
    assert figures["vout_peak"] == pytest.approx(2.1, abs=1e-3)
    assert figures["vout_min"] == pytest.approx(0.2002, abs=1e-3)


@pytest.mark.parametrize("rise, fall", [(0.3, 0.5), (0.5, 0.3)])
def test_line_edges_are_not_swapped(tmp_path, rise, fall):
    write_line(tmp_path, line_wave(rise=rise, fall=fall))
    figures = benchrun.line_figures(run_at(tmp_path), LINE)
    assert figures["deviation_rise_mv"] == pytest.approx(1e3 * rise, abs=0.5)
    assert figures["deviation_fall_mv"] == pytest.approx(1e3 * fall, abs=0.5)
    assert figures["deviation_mv"] == pytest.approx(1e3 * max(rise, fall), abs=0.5)


def test_least_output_is_read_from_the_falling_edge_on(tmp_path):
    write_line(tmp_path, line_wave(fall=0.1, early_dip=0.5))
    figures = benchrun.line_figures(run_at(tmp_path), LINE)
    assert figures["vout_min"] == pytest.approx(1.1, abs=1e-3)


@pytest.mark.parametrize("settle_mv", [4.9, 5.1])
def test_late_line_error_is_read_as_settling(tmp_path, settle_mv):
    write_line(tmp_path, line_wave(settle=settle_mv * 1e-3))
    figures = benchrun.line_figures(run_at(tmp_path), LINE)
    assert figures["settle_rise_mv"] == pytest.approx(settle_mv, abs=0.01)


@pytest.mark.parametrize("damage, message", [
    ("short", "too soon"), ("order", "does not rise"), ("missing", "no linestep"), ("start", "operating point"),
    ("garbled", "not a table"),
])
def test_damaged_line_data_fails(tmp_path, damage, message):
    time, vout, vin, gate = line_wave(stop=65e-6 if damage == "short" else 110e-6)
    if damage == "order":
        time[100], time[101] = time[101], time[100]
    if damage == "start":
        vout = vout + 0.0011
    write_line(tmp_path, (time, vout, vin, gate))
    path = tmp_path / benchrun.LINE_FILE
    if damage == "missing":
        path.unlink()
    if damage == "garbled":
        path.write_text(path.read_text().replace("e", "x", 3))
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.line_figures(run_at(tmp_path), LINE)


def test_supply_pulse_of_the_bench():
    bench = (ROOT / "benches" / "linestep.sch").read_text()
    start = bench.index("pulse(")
    pulse = benchrun.supply_pulse("* t\nVin vin 0 " + bench[start:bench.index(")", start) + 1] + "\n")
    assert (pulse.low, pulse.high) == (pytest.approx(1.8), pytest.approx(3.3))
    (rise, rise_end), (fall, fall_end) = pulse.edges
    assert rise_end - rise == pytest.approx(1e-6) and fall_end - fall == pytest.approx(1e-6)


# ---------------------------------------------------------------- ringing after each edge

RING_PERIOD_S = 1e-6
RING_DECAY_S = 10e-6


def damped_ring(time, start, end, peak_to_peak):
    """A damped sine from an edge's end to the end of its hold. The window opens 5 us (five
    whole periods) after the edge, so its first crest and trough lie inside it, and the
    amplitude is scaled for the peak-to-peak there."""
    crest = math.exp(-(5e-6 + RING_PERIOD_S / 4) / RING_DECAY_S)
    trough = math.exp(-(5e-6 + 3 * RING_PERIOD_S / 4) / RING_DECAY_S)
    since = time - start
    ring = np.exp(-since / RING_DECAY_S) * np.sin(2 * math.pi * since / RING_PERIOD_S)
    return np.where((time >= start) & (time < end), peak_to_peak / (crest + trough) * ring, 0.0)


# each bench's pulse, wave and figures, and where its edges end and its holds end
RING_BENCHES = {
    "loadstep": (PULSE, step_wave, write_step, benchrun.step_figures, (11e-6, 50e-6), (51e-6, 90e-6)),
    "linestep": (LINE, line_wave, write_line, benchrun.line_figures, (11e-6, 60e-6), (61e-6, 110e-6)),
}


def ringing(folder, kind, rise_mv, fall_mv, stop=None):
    pulse, wave, write, figures, rise, fall = RING_BENCHES[kind]
    time, vout, *rest = wave() if stop is None else wave(stop=stop)
    vout = vout + damped_ring(time, *rise, 1e-3 * rise_mv) + damped_ring(time, *fall, 1e-3 * fall_mv)
    write(folder, (time, vout, *rest))
    return figures(run_at(folder), pulse)


@pytest.mark.parametrize("kind", RING_BENCHES)
@pytest.mark.parametrize("rise_mv, fall_mv", [(20.0, 0.0), (0.0, 20.0)])
def test_ringing_is_read_after_its_own_edge(tmp_path, kind, rise_mv, fall_mv):
    figures = ringing(tmp_path, kind, rise_mv, fall_mv)
    # the edges' own dip and peak lie before the window and are not counted
    assert figures["ring_rise_mv"] == pytest.approx(rise_mv, abs=0.01)
    assert figures["ring_fall_mv"] == pytest.approx(fall_mv, abs=0.01)


@pytest.mark.parametrize("kind", RING_BENCHES)
@pytest.mark.parametrize("rise_mv, fall_mv", [(5.05, 4.95), (4.95, 5.05)])
def test_ringing_either_side_of_5_mv(tmp_path, kind, rise_mv, fall_mv):
    figures = ringing(tmp_path, kind, rise_mv, fall_mv)
    assert figures["ring_rise_mv"] == pytest.approx(rise_mv, abs=0.01)
    assert figures["ring_fall_mv"] == pytest.approx(fall_mv, abs=0.01)
    assert (figures["ring_rise_mv"] > 5.0) == (rise_mv > 5.0)
    assert (figures["ring_fall_mv"] > 5.0) == (fall_mv > 5.0)


@pytest.mark.parametrize("kind", RING_BENCHES)
def test_run_that_ends_before_the_ringing_window_fails(tmp_path, kind):
    _, _, _, _, _, (fall_end, _) = RING_BENCHES[kind]
    with pytest.raises(benchrun.BenchError, match="too soon"):
        ringing(tmp_path, kind, 20.0, 20.0, stop=fall_end + 4e-6)


# ---------------------------------------------------------------- supply-rejection figures

def psrr_wave(freq, low=1e-4, peaks=((2e5, 0.4),), floor=0.3):
    """VOUT/VIN rising from low through a loop-like zero at 1 Hz to floor, plus narrow peaks."""
    h = low * (1 + 1j * freq / 1.0) / (1 + 1j * freq * low / floor)
    for where, height in peaks:
        h = h + height * np.exp(-np.log10(freq / where) ** 2 / 0.001)
    return h


def write_psrr(folder, h, slope=None, vdd=1.8, vout=1.2, span=10e-3):
    freq = benchrun.psrr_frequencies()
    np.savetxt(folder / benchrun.PSRR_AC_FILE, np.column_stack([freq, h.real, h.imag]))
    slope = h[0].real if slope is None else slope
    vin = np.linspace(vdd + span, vdd - span, 21)
    offset_uv = 1e6 * (vout + slope * (vin - vdd) - benchrun.PSRR_DC_OFFSET_V)
    np.savetxt(folder / benchrun.PSRR_DC_FILE, np.column_stack([vin, offset_uv]))


def test_psrr_figures_of_a_known_response(tmp_path):
    freq = benchrun.psrr_frequencies()
    h = psrr_wave(freq, peaks=())
    write_psrr(tmp_path, h)
    figures = benchrun.psrr_figures(run_at(tmp_path))
    k = int(np.argmin(np.abs(freq - 1e5)))
    assert figures["psrr_100k_db"] == pytest.approx(-20 * math.log10(abs(h[k])), abs=1e-6)
    assert figures["gain_lowest_hz_db"] == pytest.approx(-80.0, abs=0.01)
    assert figures["lowfreq_error_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 0.8), (0.8, 0.5)])
def test_worst_gain_is_the_larger_peak_in_either_order(tmp_path, first, second):
    freq = benchrun.psrr_frequencies()
    write_psrr(tmp_path, psrr_wave(freq, peaks=((1e3, first), (1e6, second))))
    figures = benchrun.psrr_figures(run_at(tmp_path))
    assert figures["gain_worst_hz"] == pytest.approx(1e3 if first > second else 1e6, rel=0.02)


def test_worst_gain_ignores_a_peak_below_10_hz(tmp_path):
    freq = benchrun.psrr_frequencies()
    write_psrr(tmp_path, psrr_wave(freq, peaks=((1.0, 5.0), (1e5, 0.5))))
    figures = benchrun.psrr_figures(run_at(tmp_path))
    assert figures["gain_worst_hz"] == pytest.approx(1e5, rel=0.02)


@pytest.mark.parametrize("ratio, error_db", [(1.12, 0.984), (1.125, 1.023), (1 / 1.125, 1.023)])
def test_low_frequency_point_against_the_dc_slope(tmp_path, ratio, error_db):
    freq = benchrun.psrr_frequencies()
    h = psrr_wave(freq, peaks=())
    write_psrr(tmp_path, h, slope=h[0].real * ratio)
    figures = benchrun.psrr_figures(run_at(tmp_path))
    assert figures["lowfreq_error_db"] == pytest.approx(error_db, abs=0.002)


@pytest.mark.parametrize("damage, message", [
    ("sign", "opposite signs"), ("flat", "does not move"), ("narrow", "does not span"), ("grid", "grid"),
    ("missing", "no psrr_dc"), ("zero", "zero at some"), ("offset", "operating point"),
])
def test_damaged_psrr_data_fails(tmp_path, damage, message):
    freq = benchrun.psrr_frequencies()
    h = psrr_wave(freq, peaks=())
    slope = {"sign": -h[0].real, "flat": 0.0}.get(damage)
    write_psrr(tmp_path, h, slope=slope, span=5e-3 if damage == "narrow" else 10e-3,
               vout=1.2011 if damage == "offset" else 1.2)
    if damage == "grid":
        np.savetxt(tmp_path / benchrun.PSRR_AC_FILE, np.column_stack([freq * 1.01, h.real, h.imag]))
    if damage == "zero":
        h[50] = 0.0
        np.savetxt(tmp_path / benchrun.PSRR_AC_FILE, np.column_stack([freq, h.real, h.imag]))
    if damage == "missing":
        (tmp_path / benchrun.PSRR_DC_FILE).unlink()
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.psrr_figures(run_at(tmp_path))
