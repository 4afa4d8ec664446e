import copy
import json

import pytest

from amatchsizer import design
from amatchsizer.kit import KitError

from conftest import CASES, SIZING


def test_sized_regulator_loads(regulator, sizing_summary):
    assert list(regulator) == ["kit", "pair", "fold", "mirror"]
    pair, fold, mirror = (regulator[key] for key in design.ARRAYS)
    assert pair.device == "sg13_hv_pmos"
    assert pair.names == ("M2", "M3")
    m2 = sizing_summary["devices"]["M2"]
    assert pair.gate_area_um2 == pytest.approx(m2["w_um"] * m2["l_um"])
    assert (fold.cell, fold.device, fold.names) == ("ldo_fold", "sg13_hv_nmos", ("M4", "M5"))
    assert (mirror.cell, mirror.device, mirror.names) == ("ldo_mirror", "sg13_hv_pmos", ("M8", "M9"))
    assert fold.rows == mirror.rows == 1


def regulator_tables():
    summary = json.loads(SIZING.read_text())
    return {"kit": summary["kit"], **copy.deepcopy(summary["arrays"])}


def test_arrays_come_in_a_fixed_order_whatever_the_file_order():
    tables = regulator_tables()
    backward = {key: tables[key] for key in reversed(design.ARRAYS)}
    assert [array.cell for array in design.arrays(backward)] == ["ldo_pair", "ldo_fold", "ldo_mirror"]


def test_a_design_without_the_fold_table_fails():
    with pytest.raises(design.DesignError, match=r"\[fold\]: missing table"):
        design.load(CASES / "design_no_fold.toml")


def test_garbled_mirror_table_fails():
    tables = regulator_tables()
    tables["mirror"]["units"] = "two"
    with pytest.raises(design.DesignError, match=r"\[mirror\]: units must be a positive whole number"):
        design.arrays(tables)


@pytest.mark.parametrize("first, second", [("pair", "mirror"), ("mirror", "pair")])
def test_two_arrays_with_one_cell_name_fail(first, second):
    tables = regulator_tables()
    tables[second]["cell"] = tables[first]["cell"]
    with pytest.raises(design.DesignError, match="share a cell name"):
        design.arrays(tables)


@pytest.mark.parametrize("first, second", [("fold", "mirror"), ("mirror", "fold")])
def test_a_device_name_in_two_arrays_fails(first, second):
    tables = regulator_tables()
    tables[second]["names"] = [tables[first]["names"][0], "M99"]
    with pytest.raises(design.DesignError, match="used in two arrays"):
        design.arrays(tables)


def test_minimum_channel_length_is_accepted():
    assert design.load(CASES / "design_minimum_channel.toml")["pair"].unit_l_um == 0.4


@pytest.mark.parametrize("case, error, words", [
    ("design_garbled.toml", design.DesignError, "not valid TOML"),
    ("design_short_channel.toml", design.DesignError, "under the sg13_hv_pmos minimum"),
    ("design_nokit.toml", KitError, "unknown kit 'nokit'"),
    ("design_unknown_device.toml", KitError, "unknown device"),
    ("no_such_design.toml", design.DesignError, "cannot read"),
    ("no_such_sizing.json", design.DesignError, "cannot read the sizing"),
    ("sizing_garbled.json", design.DesignError, "not valid JSON"),
    ("sizing_no_arrays.json", design.DesignError, "holds no arrays"),
])
def test_bad_design_files_fail(case, error, words):
    with pytest.raises(error, match=words):
        design.load(CASES / case)


def test_odd_unit_count_loads_but_has_no_common_centroid():
    from amatchsizer.pattern import PatternError, common_centroid

    pair = design.load(CASES / "design_odd_units.toml")["pair"]
    with pytest.raises(PatternError, match="common centroid"):
        common_centroid({name: pair.units for name in pair.names}, pair.rows)
