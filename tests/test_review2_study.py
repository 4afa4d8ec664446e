import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT


@pytest.fixture(scope="module")
def study():
    path = ROOT / "studies" / "review2" / "probe_loops.py"
    spec = importlib.util.spec_from_file_location("probe_loops", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def two_pole(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


@pytest.mark.parametrize("first, second", [(1e3, 1e6), (1e6, 1e3)])
def test_margin_of_a_two_pole_loop_matches_the_hand_figure(study, first, second):
    # |T| = 1 where x^2 (1 + x^2) = 1 with x = f / 1 MHz, so x^2 = 0.618
    crossing = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    margin = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    freq = np.logspace(0, 9, 9001)
    crossings, gain_margin = study.margins(freq, two_pole(freq, 1000, first, second))
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(crossing, rel=1e-3)
    assert crossings[0][1] == pytest.approx(margin, abs=0.1)
    assert gain_margin is None


def test_gain_margin_is_read_at_the_first_phase_crossing(study):
    freq = np.logspace(0, 9, 9001)
    s = 1j * freq
    loop = 100 / (1 + s / 1e4) ** 3
    crossings, (gain_margin, at) = study.margins(freq, loop)
    # three equal poles give -180 degrees at sqrt(3) times the pole frequency
    assert at == pytest.approx(math.sqrt(3) * 1e4, rel=1e-3)
    assert gain_margin == pytest.approx(-20 * math.log10(100 / 8), abs=0.05)


def test_voltage_injection_alone_gives_the_loop_gain(study):
    loop = 30 * np.exp(-1j * 0.7)
    # an ideal break where the current injection sees no loading: Ti is infinite
    tv = loop
    i_forward = 1e-12
    v_return, v_forward = -tv, 1.0
    assert study.loop_gain(v_return, v_forward, -i_forward) == pytest.approx(loop, rel=1e-9)


@pytest.mark.parametrize("text", ["", "abc", "1.5x", "meg"])
def test_garbled_spice_numbers_fail(study, text):
    with pytest.raises(ValueError):
        study.number(text)
