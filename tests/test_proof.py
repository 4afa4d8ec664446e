import math

import numpy as np
import pytest

from amatchsizer import loop, proof

POINT = proof.Point("typical", 2.5, 1e-2, 10e-12)


def margins(crossover_hz=1e6, phase_margin=60.0, gain_margin_db=20.0, f180_hz=5e6):
    return loop.Margins(((crossover_hz, phase_margin),), phase_margin, crossover_hz, gain_margin_db, f180_hz)


def verdicts(model, measured):
    return {pair.figure: pair.passed for pair in proof.compare(POINT, "B", model, measured)}


def test_equal_figures_agree():
    assert all(verdicts(margins(), margins()).values())


@pytest.mark.parametrize("factor, passes", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_crossover_ratio_in_both_orders(factor, passes):
    assert verdicts(margins(), margins(crossover_hz=1e6 * factor))["crossover"] is passes
    assert verdicts(margins(crossover_hz=1e6 * factor), margins())["crossover"] is passes


@pytest.mark.parametrize("delta, passes", [(9.9, True), (10.1, False), (-9.9, True), (-10.1, False)])
def test_phase_margin_difference_in_both_senses(delta, passes):
    assert verdicts(margins(), margins(phase_margin=60.0 + delta))["phase margin"] is passes


@pytest.mark.parametrize("delta, passes", [(5.9, True), (6.1, False), (-5.9, True), (-6.1, False)])
def test_gain_margin_difference_in_both_senses(delta, passes):
    assert verdicts(margins(), margins(gain_margin_db=20.0 + delta))["gain margin"] is passes


@pytest.mark.parametrize("factor, passes", [(1.49, True), (1.51, False), (1 / 1.51, False)])
def test_minus_180_frequency_ratio(factor, passes):
    assert verdicts(margins(), margins(f180_hz=5e6 * factor))["-180 deg frequency"] is passes


def test_neither_reaching_minus_180_agrees_as_none():
    found = verdicts(margins(gain_margin_db=math.inf, f180_hz=math.nan),
                     margins(gain_margin_db=math.inf, f180_hz=math.nan))
    assert found["gain margin"] and found["-180 deg frequency"]


@pytest.mark.parametrize("model_crosses", [True, False])
def test_only_one_side_reaching_minus_180_misses(model_crosses):
    crossing, none = margins(), margins(gain_margin_db=math.inf, f180_hz=math.nan)
    pairs = proof.compare(POINT, "A", *((crossing, none) if model_crosses else (none, crossing)))
    missed = [p for p in pairs if not p.passed]
    assert {p.figure for p in missed} == {"gain margin", "-180 deg frequency"}
    assert ("the model" if model_crosses else "ngspice") in missed[0].error


@pytest.mark.parametrize("model, measured, passes", [(100.0, 139.0, True), (100.0, 141.0, False),
                                                     (141.0, 100.0, False), (139.0, 100.0, True)])
def test_check_ratio_in_both_orders(model, measured, passes):
    assert proof.Check("dip", "here", model, measured, "mV", 1.4).passed is passes


def test_minus_3db_of_one_pole():
    freq = np.logspace(-5, 3, 321)
    t = 1e6 / (1 + 1j * freq / 0.0056)
    assert proof.minus_3db_hz(freq, t) == pytest.approx(0.0056, rel=0.01)


@pytest.mark.parametrize("pole_hz", [1e4, 1e-6])
def test_minus_3db_outside_the_grid_fails(pole_hz):
    freq = np.logspace(-5, 3, 321)
    with pytest.raises(proof.ProofError):
        proof.minus_3db_hz(freq, 1e6 / (1 + 1j * freq / pole_hz))


def test_report_names_a_miss():
    model, measured = margins(), margins(crossover_hz=2e6)
    reading = proof.Reading(POINT, {"A": model, "B": model}, {"A": model, "B": measured}, {"A": 0, "B": 1})
    pairs = proof.compare(POINT, "A", model, model) + proof.compare(POINT, "B", model, measured)
    misses = tuple(p.text for p in pairs if not p.passed)
    text = proof.report(proof.Outcome((reading,), tuple(pairs), (), misses))
    assert "MISSES" in text and "agrees" in text and "not a stability test" in text
    assert "N2-PG crossover" in text and "ratio 2.000" in text


# ---------------------------------------------------------------- supply rejection

SUPPLY_POINT = proof.Point("typical", 2.5, 1e-4, 50e-12)
BENCH_GRID = np.logspace(-3, 7, 201)


def bench_response(psrr_db, freq=BENCH_GRID):
    """A made-up bench response, flat at psrr_db with some phase."""
    return np.full(np.shape(freq), 10 ** (-psrr_db / 20) * np.exp(-0.7j))


@pytest.mark.parametrize("delta, passes", [(2.9, True), (3.1, False), (-2.9, True), (-3.1, False)])
def test_psrr_difference_in_both_senses(delta, passes):
    model = 10 ** (-14.0 / 20) * np.exp(1.2j)
    check = proof.psrr_check(SUPPLY_POINT, model, BENCH_GRID, bench_response(14.0 + delta))
    assert check.model == pytest.approx(14.0) and check.measured == pytest.approx(14.0 + delta)
    assert check.passed is passes
    assert check.error == f"{-delta:+.2f} dB"


def test_psrr_is_read_between_grid_points():
    freq = np.logspace(-2.95, 6.95, 100)
    assert not np.any(np.isclose(freq, 1e5, rtol=0.01))
    h = 1j * freq / 1e6
    assert proof.measured_psrr_db(freq, h) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("freq, h", [
    (np.logspace(-3, 4, 141), bench_response(14.0, np.logspace(-3, 4, 141))),
    (np.logspace(5.5, 7, 31), bench_response(14.0, np.logspace(5.5, 7, 31))),
    (BENCH_GRID, np.where(BENCH_GRID > 1e4, np.nan, 0.2)),
    (BENCH_GRID, np.where(BENCH_GRID > 1e4, 0.0, 0.2)),
    (BENCH_GRID, bench_response(14.0)[:-1]),
    (BENCH_GRID[::-1], bench_response(14.0)),
    (np.array([1e5]), np.array([0.2])),
    (BENCH_GRID, np.full((2, BENCH_GRID.size), 0.2)),
])
def test_unreadable_psrr_response_fails(freq, h):
    with pytest.raises(proof.ProofError):
        proof.psrr_check(SUPPLY_POINT, 0.2, freq, h)


@pytest.mark.parametrize("model", [0.0, np.nan, complex(np.inf, 0)])
def test_model_without_a_supply_gain_fails(model):
    with pytest.raises(proof.ProofError, match="model"):
        proof.psrr_check(SUPPLY_POINT, model, BENCH_GRID, bench_response(14.0))


@pytest.fixture
def typical_corner():
    from amatchsizer import regulator

    return regulator.Corner("typical", "tt", 27.0, 2.5, "typ", "typ")


def test_psrr_bench_is_run_at_its_point(monkeypatch, tmp_path, typical_corner):
    from amatchsizer import benchrun

    calls = []

    def run(bench, header, netlist, folder):
        calls.append((bench, header, netlist, folder))
        return "result"

    def psrr_response(result):
        assert result == "result"
        return BENCH_GRID, bench_response(15.0)

    monkeypatch.setattr(benchrun, "run", run)
    monkeypatch.setattr(benchrun, "psrr_response", psrr_response, raising=False)
    freq, h = proof.measure_psrr("psrr.spice", "ldo.spice", typical_corner._replace(vdd=1.8), SUPPLY_POINT,
                                 tmp_path)
    (bench, header, netlist, folder), = calls
    assert (bench, netlist) == ("psrr.spice", "ldo.spice")
    assert folder == tmp_path / "psrr" / "typical_0.0001A_50pF"
    for line in (".param vdd=2.5", ".param iload=0.0001", ".param cload=5e-11", ".temp 27"):
        assert line in header.splitlines()
    assert proof.psrr_check(SUPPLY_POINT, 10 ** (-15.5 / 20), freq, h).passed


def test_psrr_bench_without_its_reader_fails(monkeypatch, tmp_path, typical_corner):
    from amatchsizer import benchrun

    monkeypatch.delattr(benchrun, "psrr_response", raising=False)
    monkeypatch.setattr(benchrun, "run", lambda *args: pytest.fail("the bench ran with no reader"))
    with pytest.raises(proof.ProofError, match="psrr_response"):
        proof.measure_psrr("psrr.spice", "ldo.spice", typical_corner, SUPPLY_POINT, tmp_path)


def test_report_holds_the_psrr_line():
    check = proof.psrr_check(SUPPLY_POINT, 10 ** (-14.0 / 20), BENCH_GRID, bench_response(17.5))
    text = proof.report(proof.Outcome((), (), (check,), ("psrr",)))
    line = next(line for line in text.splitlines() if line.startswith("PSRR at 100 kHz"))
    assert "typical 2.5 V 0.1 mA 50 pF" in line and "-3.50 dB" in line and "3 dB" in line and "MISSES" in line
