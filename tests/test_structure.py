import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from amatchsizer import design, layout
from amatchsizer.checks import structure

from conftest import CASES, ROOT, SIZING


def unit_instances(gds, cell_name):
    """Unit device instances of the top cell, as (row centre y, x, instance)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    return layout, top, sorted(
        ((inst.bbox().center().y, inst.bbox().center().x, inst) for inst in top.each_inst()),
        key=lambda item: (item[0], item[1]))


def end_unit(gds, cell_name, row, end):
    layout, top, units = unit_instances(gds, cell_name)
    rows = sorted({round(y, -2) for y, _, _ in units})
    in_row = [item for item in units if round(item[0], -2) == rows[row]]
    chosen = in_row[0] if end == "left" else in_row[-1]
    return layout, top, chosen[2]


def without_unit(gds, cell_name, row, end, out):
    layout, top, inst = end_unit(gds, cell_name, row, end)
    inst.delete()
    layout.write(str(out))
    return out


MARKS = {"pair": ["DABBAD", "DBAABD"], "fold": ["DABABBABAD"], "mirror": ["DABBAD"]}
ENDS = [(key, row, end) for key, marks in MARKS.items()
        for row in range(len(marks)) for end in ("left", "right")]


@pytest.mark.parametrize("key", design.ARRAYS)
def test_cell_as_drawn_passes(regulator, drawn, key):
    report = structure.check_array(drawn[key], regulator[key])
    print(report.text())
    assert report.passed, report.text()
    assert [line.split(": ")[1] for line in report.lines] == MARKS[key]


@pytest.mark.parametrize("key, row, end", ENDS)
def test_copy_without_one_dummy_fails(regulator, drawn, tmp_path, key, row, end):
    array = regulator[key]
    copy = without_unit(drawn[key], array.cell, row, end, tmp_path / "copy.gds")
    report = structure.check_array(copy, array)
    assert not report.passed
    assert report.faults == [f"row {row} lacks its {end} end dummy"]


@pytest.mark.parametrize("key", design.ARRAYS)
def test_dummy_with_its_tie_cut_fails(regulator, drawn, tmp_path, key):
    array = regulator[key]
    row = len(MARKS[key]) - 1
    copy = without_layer_near(drawn[key], array.cell, row, "left", (8, 0), tmp_path / "copy.gds")
    report = structure.check_array(copy, array)
    assert report.faults == [f"row {row} has units wired to neither device",
                             f"row {row} lacks its left end dummy"]


def without_layer_near(gds, cell_name, row, end, layer, out):
    """Copy with the top cell's shapes of one layer over an end unit removed."""
    layout, top, inst = end_unit(gds, cell_name, row, end)
    index = layout.find_layer(*layer)
    doomed = [shape for shape in top.shapes(index).each() if shape.bbox().overlaps(inst.bbox())]
    assert doomed
    for shape in doomed:
        top.shapes(index).erase(shape)
    layout.write(str(out))
    return out


@pytest.mark.parametrize("key", design.ARRAYS)
def test_dummy_cut_off_the_tie_ring_fails(regulator, drawn, tmp_path, key):
    array = regulator[key]
    copy = without_layer_near(drawn[key], array.cell, 0, "right", (19, 0), tmp_path / "copy.gds")
    report = structure.check_array(copy, array)
    assert report.lines[0].endswith(MARKS[key][0][:-1] + "s")
    assert report.faults == ["row 0 lacks its right end dummy (the end unit is shorted off the tie net)"]


def test_array_without_a_well_tie_fails(pair, pair_gds, tmp_path):
    layout, top, _ = unit_instances(pair_gds, pair.cell)
    activ = layout.find_layer(1, 0)
    top.shapes(activ).clear()
    copy = tmp_path / "copy.gds"
    layout.write(str(copy))
    report = structure.check_array(copy, pair)
    assert "no well or substrate tie found" in report.faults
    assert len(report.faults) == 5


@pytest.fixture(scope="module")
def side_by_side_gds(pair, tmp_path_factory):
    """The pair drawn as AABB over AABB, which has no common centroid."""
    grid = [["D", "M2", "M2", "M3", "M3", "D"]] * 2
    return layout.build(pair, tmp_path_factory.mktemp("side_by_side"), grid=grid)


def test_pattern_without_a_common_centroid_fails(pair, side_by_side_gds):
    report = structure.check_array(side_by_side_gds, pair)
    assert [line.split(": ")[1] for line in report.lines] == ["DAABBD", "DAABBD"]
    # M2 sits on columns 1 and 2, M3 on 3 and 4, so their centroids lie two unit pitches apart
    layout, cell = structure.read(side_by_side_gds, pair.cell)
    centres = sorted({gate.bbox().center().x for gate in
                      structure.unit_gates(structure.Nets(layout, cell), "p")})
    pitch = (centres[1] - centres[0]) * layout.dbu
    assert report.faults == [f"centroids of M2 and M3 differ by ({-2 * pitch:.3f}, 0.000) um"]


def test_unit_count_must_match_the_design(pair, pair_gds):
    more = structure.check_array(pair_gds, replace(pair, units=5))
    fewer = structure.check_array(pair_gds, replace(pair, units=3))
    assert more.faults == ["M2 has 4 units, the design has 5", "M3 has 4 units, the design has 5"]
    assert fewer.faults == ["M2 has 4 units, the design has 3", "M3 has 4 units, the design has 3"]


def test_row_count_must_match_the_design(pair, pair_gds):
    report = structure.check_array(pair_gds, replace(pair, rows=1))
    assert report.faults == ["2 rows of units found, the design has 1"]


def test_missing_layout_fails(pair, tmp_path):
    with pytest.raises(structure.StructureError, match="no such layout"):
        structure.check_array(tmp_path / "absent.gds", pair)


def test_garbled_layout_fails(pair, tmp_path):
    garbled = tmp_path / "garbled.gds"
    shutil.copy(CASES / "garbled_layout.txt", garbled)
    with pytest.raises(structure.StructureError, match="cannot read as GDS"):
        structure.check_array(garbled, pair)


def test_layout_without_the_cell_fails(pair, pair_gds):
    with pytest.raises(structure.StructureError, match="has no cell"):
        structure.check_array(pair_gds, replace(pair, cell="ldo_other"))


def test_layout_without_units_fails(pair, tmp_path):
    layout = kdb.Layout()
    layout.create_cell(pair.cell)
    empty = tmp_path / "empty.gds"
    layout.write(str(empty))
    report = structure.check_array(empty, pair)
    assert not report.passed
    assert report.faults == ["no unit devices found"]


def rect_gate(x, y, height=4000):
    return kdb.Polygon(kdb.Box(x, y, x + 1500, y + height))


@pytest.mark.parametrize("order", [lambda g: g, lambda g: g[::-1]])
def test_rows_are_grouped_the_same_in_either_order(order):
    gates = [rect_gate(0, 0), rect_gate(3000, 100), rect_gate(0, 9000, 3000), rect_gate(3000, 9000, 3000)]
    rows = structure.rows_of(order(gates), tolerance=1500)
    assert [[g.bbox().left for g in row] for row in rows] == [[0, 3000], [0, 3000]]
    assert rows[0][0].bbox().bottom == 0 and rows[1][0].bbox().bottom == 9000


def run_check(outdir):
    return subprocess.run([sys.executable, "-m", "amatchsizer", "check", str(SIZING), str(outdir)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_exit_codes(regulator, drawn, tmp_path):
    clean = run_check(drawn["pair"].parent)
    assert clean.returncode == 0
    assert [line for line in clean.stdout.splitlines() if line.startswith("structure")] == [
        "structure ldo_pair: PASS", "structure ldo_fold: PASS", "structure ldo_mirror: PASS"]
    for key in ("pair", "mirror"):
        shutil.copy(drawn[key], tmp_path)
    fold = regulator["fold"]
    without_unit(drawn["fold"], fold.cell, 0, "left", tmp_path / f"{fold.cell}.gds")
    failed = run_check(tmp_path)
    assert failed.returncode == 1
    assert "structure ldo_fold: FAIL" in failed.stdout
    assert "row 0 lacks its left end dummy" in failed.stdout
    (tmp_path / "ldo_mirror.gds").unlink()
    missing = run_check(tmp_path)
    assert missing.returncode == 2
    assert "ldo_mirror.gds: no such layout" in missing.stderr


def marked_units(shift_nm):
    """Two A units and two B units about one centre, B's moved right by shift_nm."""
    a = [("A", rect_gate(0, 0)), ("A", rect_gate(9000, 0))]
    b = [("B", rect_gate(3000 + shift_nm, 0)), ("B", rect_gate(6000 + shift_nm, 0))]
    return a + b


@pytest.mark.parametrize("sign", [1, -1])
def test_centroids_just_inside_and_just_past_the_tolerance(pair, sign):
    two = replace(pair, units=2)
    assert structure.centroid_faults(marked_units(sign * 10), two, 0.001) == []
    faults = structure.centroid_faults(marked_units(sign * 11), two, 0.001)
    assert faults == [f"centroids of M2 and M3 differ by ({-sign * 0.011:.3f}, 0.000) um"]


def project_copy(destination):
    """The project's sources without build output, for planting a fault."""
    skip = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache", "*.egg-info")
    return Path(shutil.copytree(ROOT, destination, ignore=skip))


def test_planted_fold_without_its_right_dummy_is_caught(tmp_path):
    copy = project_copy(tmp_path / "project")
    patch = ROOT / "tests" / "faults" / "no_fold_dummy.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    def step(name):
        return subprocess.run([sys.executable, "-m", "amatchsizer", name, str(SIZING), "build/layout"],
                              cwd=copy, capture_output=True, text=True)

    built = step("layout")
    assert built.returncode == 0, built.stderr
    checked = step("check")
    print(checked.stdout)
    assert checked.returncode == 1
    reports = checked.stdout.split("structure ")[1:]
    assert [report.splitlines()[0] for report in reports] == [
        "ldo_pair: PASS", "ldo_fold: FAIL", "ldo_mirror: PASS"]
    fold = reports[1].splitlines()
    assert fold[1].endswith(": " + MARKS["fold"][0][:-1])
    assert fold[2:] == ["  fault: row 0 lacks its right end dummy"]
