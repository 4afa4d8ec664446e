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
