import pytest

from amatchsizer import dcstart
from amatchsizer.dcstart import Outcome, Start, StartError

from conftest import CASES, ROOT

LIMITS = ROOT / "signoff" / "ldo.limits.toml"


def outcome(vout=1.2, free_vbn=0.7, held_vbn=0.7):
    return Outcome("typical", 1.8, Start("typical", 1.8, False, vout, 40e-6, free_vbn),
                   Start("typical", 1.8, True, 0.3, 45e-6, held_vbn))


@pytest.mark.parametrize("vout, passed", [(1.2 * 0.981, True), (1.2 * 0.979, False),
                                          (1.2 * 1.019, True), (1.2 * 1.021, False)])
def test_output_just_inside_and_just_outside_two_percent(vout, passed):
    assert outcome(vout=vout).passed == passed


@pytest.mark.parametrize("free_vbn, held_vbn, passed", [
    (0.7, 0.7 * 1.049, True), (0.7, 0.7 * 1.051, False), (0.7, 0.7 * 0.951, True),
    (0.7, 0.7 * 0.949, False), (0.7, 0.01, False), (0.01, 0.7, False),
])
def test_the_held_core_must_reach_the_free_bias_voltage_in_either_order(free_vbn, held_vbn, passed):
    assert outcome(free_vbn=free_vbn, held_vbn=held_vbn).passed == passed


def test_the_limits_file_gives_five_corners():
    assert [c.name for c in dcstart.corners(LIMITS)] == ["typical", "slow_cold", "slow_hot",
                                                         "fast_hot", "fast_cold"]


@pytest.mark.parametrize("case", ["table_points_garbled.toml", "design_garbled.toml"])
def test_a_garbled_or_cornerless_limits_file_fails(case):
    with pytest.raises(StartError):
        dcstart.corners(CASES / case)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(StartError, match="no netlist"):
        dcstart.run(tmp_path / "ldo.spice", LIMITS, (1.8,), tmp_path)


def test_the_held_deck_sets_every_bias_line_to_its_rail(tmp_path):
    corner = dcstart.corners(LIMITS)[1]
    text = dcstart.deck(tmp_path / "ldo.spice", corner, 1.8, True)
    assert ".ic v(x1.vbn)=0 v(x1.vbp)=1.8 v(x1.vcn)=0 v(x1.nr)=0" in text
    assert "uic" in text and "Vin vin 0 1.8" in text
    assert "mos_ss" in text and "res_wcs" in text and ".temp -40" in text
    free = dcstart.deck(tmp_path / "ldo.spice", corner, 1.8, False)
    assert ".ic" not in free and ".dc Vin 3.3 1.8 -0.01" in free


def test_command_line_fails_cleanly_on_a_missing_netlist(tmp_path, capsys):
    from amatchsizer.__main__ import main

    assert main(["dc-start", str(LIMITS), str(tmp_path / "ldo.spice"), str(tmp_path / "out")]) == 2
    assert "no netlist" in capsys.readouterr().err
