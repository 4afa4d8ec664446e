import copy
import json
import re
import subprocess
import sys

import pytest

from amatchsizer import design
from amatchsizer.kit import KitError

from conftest import CASES, DESIGN, ROOT, SIZING, TABLES, VARIANT


@pytest.mark.variant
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


# ---------------------------------------------------------------- variants

def test_a_good_file_reads_both_variants():
    path = CASES / "variants_good.toml"
    assert design.variant(path) == design.Variant("base", fast_path=False)
    assert design.variant(path, "base") == design.Variant("base", fast_path=False)
    assert design.variant(path, "qfg") == design.Variant("qfg", fast_path=True)
    assert design.released(path) == "base"


def test_the_design_file_releases_one_of_its_variants():
    released, found = design.variants(DESIGN)
    assert released in found
    assert {name: variant.fast_path for name, variant in found.items()} == {"base": False, "qfg": True}


@pytest.mark.parametrize("case, name, words", [
    ("variants_no_released.toml", None, "no released key"),
    ("variants_released_unlisted.toml", None, r"released = 'dense' is not a variant of \[variants\] \(base, qfg\)"),
    ("variants_good.toml", "dense", r"no variant 'dense' in \[variants\] \(base, qfg\)"),
    ("variants_no_fast_path.toml", "base", r"\[variants\] qfg: no fast_path"),
    ("variants_fast_path_yes.toml", "base", "qfg: fast_path must be true or false, got 'yes'"),
    ("variants_fast_path_one.toml", "base", "qfg: fast_path must be true or false, got 1"),
    ("variants_unknown_option.toml", "base", "qfg: unknown option fast_paths"),
    ("variants_none.toml", None, r"no \[variants\] table"),
    ("design_garbled.toml", None, "not valid TOML"),
])
def test_a_bad_variant_fails_naming_the_file(case, name, words):
    with pytest.raises(design.DesignError, match=f"^{re.escape(str(CASES / case))}.*{words}"):
        design.variant(CASES / case, name)


def amatchsizer(*words):
    return subprocess.run([sys.executable, "-m", "amatchsizer", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_the_released_variant_and_every_variant():
    released = amatchsizer("released", CASES / "variants_good.toml")
    assert (released.returncode, released.stdout) == (0, "base\n")
    listed = amatchsizer("variants", CASES / "variants_good.toml")
    assert (listed.returncode, listed.stdout) == (0, "base\nqfg\n")


def test_command_fails_on_a_file_without_released():
    run = amatchsizer("released", CASES / "variants_no_released.toml")
    assert (run.returncode, run.stdout) == (2, "")
    assert "variants_no_released.toml: no released key" in run.stderr


def test_make_stops_on_a_design_file_without_released():
    run = subprocess.run(["make", "-n", "sizing", f"DESIGN={CASES / 'variants_no_released.toml'}"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no released key" in run.stderr and "make: no released variant" in run.stderr
    assert "amatchsizer sizing" not in run.stdout


def test_sizing_refuses_an_unknown_variant_before_it_starts(tmp_path):
    run = amatchsizer("sizing", DESIGN, TABLES, tmp_path / "out", "--variant", "dense")
    assert run.returncode == 2
    assert "no variant 'dense'" in run.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.variant
def test_the_sizing_names_its_variant(sizing_summary):
    chosen = design.variant(DESIGN, VARIANT)
    assert (sizing_summary["variant"], sizing_summary["fast_path"]) == (chosen.name, chosen.fast_path)
    assert sizing_summary["generator"].endswith(f"--variant {VARIANT}")
    lines = (SIZING.parent / "sizing.md").read_text().splitlines()
    assert lines[1] == f"# First-stage sizing of variant {VARIANT}"


@pytest.mark.parametrize("options, message", [
    ('stability_search = "narrow"', "stability_search must be a table of search lists"),
    ("stability_search = {}", "stability_search must be a table of search lists"),
    ('listed_stability_miss = "overshoot"', "listed_stability_miss must be a list of tables"),
    ("listed_stability_miss = [3]", "listed_stability_miss must be a list of tables"),
])
def test_a_garbled_search_option_fails(tmp_path, options, message):
    path = tmp_path / "design.toml"
    path.write_text('released = "base"\n[variants.base]\nfast_path = false\n'
                    f"[variants.qfg]\nfast_path = true\n{options}\n")
    with pytest.raises(design.DesignError, match=message):
        design.variants(path)


def test_the_fast_path_variant_searches_its_own_neighbourhood():
    qfg = design.variant(DESIGN, "qfg")
    assert qfg.fast_path and qfg.stability_search["input_ratio"] == [1.0]
    assert [entry["constraint"] for entry in qfg.listed_stability_miss] == ["overshoot"]
    assert design.variant(DESIGN, "base").stability_search is None


@pytest.mark.parametrize("lists, message", [
    ({"input_ratio": [0.0]}, "input_ratio must be a list of positive numbers"),
    ({"input_ratio": [1.0], "gain": [2.0]}, "unknown search list gain"),
    ({"feed_forward_units": [20.5]}, "feed_forward_units must be a list of positive whole numbers"),
])
def test_a_garbled_variant_search_list_fails(lists, message):
    from amatchsizer import regulator

    with pytest.raises(regulator.RegulatorError, match=message):
        regulator.search_lists(lists, "qfg stability_search", keys=tuple(lists))
