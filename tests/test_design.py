import pytest

from amatchsizer import design
from amatchsizer.kit import KitError

from conftest import CASES, ROOT


def test_regulator_design_loads():
    pair = design.load(ROOT / "designs" / "ldo.toml")["pair"]
    assert pair.device == "sg13_hv_pmos"
    assert pair.names == ("M2", "M3")
    assert pair.gate_area_um2 == pytest.approx(24.0)


def test_minimum_channel_length_is_accepted():
    assert design.load(CASES / "design_minimum_channel.toml")["pair"].unit_l_um == 0.4


@pytest.mark.parametrize("case, error, words", [
    ("design_garbled.toml", design.DesignError, "not valid TOML"),
    ("design_short_channel.toml", design.DesignError, "under the sg13_hv_pmos minimum"),
    ("design_nokit.toml", KitError, "unknown kit 'nokit'"),
    ("design_unknown_device.toml", KitError, "unknown device"),
    ("no_such_design.toml", design.DesignError, "cannot read"),
])
def test_bad_design_files_fail(case, error, words):
    with pytest.raises(error, match=words):
        design.load(CASES / case)


def test_odd_unit_count_loads_but_has_no_common_centroid():
    from amatchsizer.pattern import PatternError, common_centroid

    pair = design.load(CASES / "design_odd_units.toml")["pair"]
    with pytest.raises(PatternError, match="common centroid"):
        common_centroid({name: pair.units for name in pair.names}, pair.rows)
