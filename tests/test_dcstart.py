import pytest

from amatchsizer import dcstart
from amatchsizer.dcstart import Outcome, Start, StartError

from conftest import CASES, ROOT

LIMITS = ROOT / "signoff" / "ldo.limits.toml"


def outcome(free_vout=1.2, free_iq=40e-6, zero_vout=1.2, zero_iq=40e-6):
    return Outcome("typical", 1.8, Start("typical", 1.8, False, free_vout, free_iq, False),
                   Start("typical", 1.8, True, zero_vout, zero_iq, False))


@pytest.mark.parametrize("zero_vout, passed", [(1.2 * 0.981, True), (1.2 * 0.979, False),
                                               (1.2 * 1.019, True), (1.2 * 1.021, False)])
def test_output_just_inside_and_just_outside_two_percent(zero_vout, passed):
    assert outcome(zero_vout=zero_vout).passed == passed


@pytest.mark.parametrize("free_iq, zero_iq, passed", [
    (40e-6, 40e-6 * 1.049, True), (40e-6, 40e-6 * 1.051, False),
    (40e-6 * 1.054, 40e-6, False), (40e-6, 2e-9, False),
])
def test_current_from_zero_must_match_the_free_start_in_either_order(free_iq, zero_iq, passed):
    assert outcome(free_iq=free_iq, zero_iq=zero_iq).passed == passed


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


def test_the_zero_state_deck_sets_every_bias_line_to_its_rail(tmp_path):
    corner = dcstart.corners(LIMITS)[1]
    text = dcstart.deck(tmp_path / "ldo.spice", corner, 1.8, True)
    assert ".nodeset v(x1.vbn)=0 v(x1.vbp)=1.8 v(x1.vcn)=0 v(x1.nr)=0" in text
    assert "mos_ss" in text and "res_wcs" in text and ".temp -40" in text
    assert ".nodeset" not in dcstart.deck(tmp_path / "ldo.spice", corner, 1.8, False)
