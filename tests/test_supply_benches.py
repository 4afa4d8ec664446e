"""The supply benches on the schematic, each figure read again by ngspice's own measurements."""

import re
from pathlib import Path

import pytest

from amatchsizer import benchrun, regulator

from conftest import BENCHES, NETLIST, ROOT

LIMITS = ROOT / "signoff" / "ldo.limits.toml"


def built(name):
    bench = BENCHES / f"{name}.spice"
    if not bench.is_file() or not NETLIST.is_file():
        pytest.fail("make benches must run before the tests")
    return bench


def corner(name):
    return {c.name: c for c in regulator.limits_corners(LIMITS)}[name]


def with_measures(bench, after, lines, folder):
    """A copy of the bench with measurement lines after the first control line that starts with after."""
    text = bench.read_text()
    at = text.index("\n", text.index(f"\n{after}") + 1) + 1
    copy = Path(folder) / bench.name
    copy.write_text(text[:at] + "\n".join(lines) + "\n" + text[at:])
    return copy


def measured(result, names):
    log = (result.folder / "bench.log").read_text()
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if match is None:
            pytest.fail(f"ngspice printed no {name}")
        found[name] = float(match[1])
    return found


def test_start_up_against_ngspice_measures_and_the_dc_bench(tmp_path):
    bench = with_measures(built("startup"), "tran", [
        "meas tran m_end find v(vout) at=110u",
        "meas tran m_peak max v(vout) from=0 to=110u",
        "let itail = abs(@n.x1.xm1.nsg13_hv_pmos[ids])",
        "meas tran m_tail find itail at=110u",
        "let half = m_tail / 2",
        "meas tran m_on when itail=$&half rise=1",
        "let vsg = v(vin) - v(pg)",
        "meas tran m_vsg max vsg from=0 to=$&m_on",
    ], tmp_path)
    header = benchrun.header(corner("slow_hot"), {"vdd": 3.3, "iload": 0.0, "cload": 100e-12})
    result = benchrun.run(bench, header, NETLIST, tmp_path / "startup", sweep=False)
    figures = benchrun.start_figures(result, *benchrun.start_events(bench.read_text(), 3.3))
    m = measured(result, ("m_end", "m_peak", "m_tail", "m_vsg"))
    assert figures["vout_end"] == pytest.approx(m["m_end"], abs=1e-5)
    assert figures["vout_peak"] == pytest.approx(m["m_peak"], abs=1e-5)
    assert figures["tail_ua"] == pytest.approx(1e6 * m["m_tail"], rel=1e-4)
    assert figures["pass_vsg_tail_off_v"] == pytest.approx(m["m_vsg"], abs=2e-3)
    # the peak must be a real overshoot here, or the comparison shows nothing
    assert figures["vout_peak"] > figures["vout_end"] + 0.05

    # a second simulation: the dc bench's output at the same corner, supply and load
    dc = benchrun.run(built("dc"), header, NETLIST, tmp_path / "dc")
    assert figures["vout_end"] == pytest.approx(measured(dc, ("vout",))["vout"], abs=1e-3)


def test_line_step_against_ngspice_measures(tmp_path):
    bench = with_measures(built("linestep"), "tran", [
        "meas tran m_before_rise find v(vout) at=10u",
        "meas tran m_rise_high max v(vout) from=10u to=60u",
        "meas tran m_rise_low min v(vout) from=10u to=60u",
        "meas tran m_before_fall find v(vout) at=60u",
        "meas tran m_fall_high max v(vout) from=60u to=110u",
        "meas tran m_fall_low min v(vout) from=60u to=110u",
        "meas tran m_peak max v(vout) from=0 to=110u",
    ], tmp_path)
    header = benchrun.header(corner("typical"), {"iload": 1e-4, "cload": 50e-12})
    pulse = benchrun.supply_pulse(bench.read_text())
    result = benchrun.run(bench, header, NETLIST, tmp_path / "linestep", start_v=pulse.low)
    figures = benchrun.line_figures(result, pulse)
    m = measured(result, ("m_before_rise", "m_rise_high", "m_rise_low", "m_before_fall", "m_fall_high",
                          "m_fall_low", "m_peak"))
    rise = max(m["m_rise_high"] - m["m_before_rise"], m["m_before_rise"] - m["m_rise_low"])
    fall = max(m["m_fall_high"] - m["m_before_fall"], m["m_before_fall"] - m["m_fall_low"])
    assert figures["deviation_rise_mv"] == pytest.approx(1e3 * rise, abs=0.01)
    assert figures["deviation_fall_mv"] == pytest.approx(1e3 * fall, abs=0.01)
    assert figures["vout_peak"] == pytest.approx(m["m_peak"], abs=1e-5)
    assert figures["vout_min"] == pytest.approx(m["m_fall_low"], abs=1e-5)
    # the operating point before the step is the sweep's at 1.8 V, not at the corner's 2.5 V
    assert m["m_before_rise"] == pytest.approx(result.swept["vout"], abs=1e-3)


def test_supply_rejection_against_ngspice_measures(tmp_path):
    bench = with_measures(built("psrr"), "wrdata psrr_ac", [
        "meas ac m_100k find vdb(vout) at=100k",
        "meas ac m_worst max vdb(vout) from=10 to=10meg",
        "meas ac m_lowest find vdb(vout) at=1m",
    ], tmp_path)
    header = benchrun.header(corner("fast_hot"), {"iload": 1e-4, "cload": 50e-12})
    result = benchrun.run(bench, header, NETLIST, tmp_path / "psrr")
    figures = benchrun.psrr_figures(result)
    m = measured(result, ("m_100k", "m_worst", "m_lowest"))
    assert figures["psrr_100k_db"] == pytest.approx(-m["m_100k"], abs=0.01)
    assert figures["gain_worst_db"] == pytest.approx(m["m_worst"], abs=0.01)
    assert figures["gain_lowest_hz_db"] == pytest.approx(m["m_lowest"], abs=0.01)
    assert figures["lowfreq_error_db"] < 1.0
