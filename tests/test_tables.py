import dataclasses
import os
import subprocess
import sys

import numpy as np
import pytest

from amatchsizer import spice, tables
from amatchsizer.kit import KitError
from amatchsizer.tables import TableError

from conftest import CASES, ROOT


def one_run(spec, device="sg13_hv_nmos"):
    """The real axes, cut to one device at tt and 27 C."""
    return dataclasses.replace(spec, corners=("tt",), temps=(27.0,),
                               lengths={device: spec.lengths[device]})


# ---------------------------------------------------------------- the table file

def test_table_file_loads(table_spec):
    assert table_spec.w_um / table_spec.ng == 5.0
    assert len(table_spec.vgs) == 133
    assert table_spec.vgs[-1] == 3.3
    assert len(table_spec.runs()) == 30
    assert all(len(lengths) == 8 for lengths in table_spec.lengths.values())


def test_widest_finger_is_accepted():
    spec = tables.load_spec(CASES / "tables_wide_finger.toml")
    assert spec.w_um / spec.ng == 10.0


@pytest.mark.parametrize("case, error, words", [
    ("tables_garbled.toml", TableError, "not valid TOML"),
    ("tables_nokit.toml", KitError, "unknown kit 'nokit'"),
    ("tables_unknown_device.toml", KitError, "unknown device"),
    ("tables_too_wide_finger.toml", TableError, "outside the models"),
    ("tables_falling_axis.toml", TableError, "vds must rise"),
    ("tables_short_channel.toml", TableError, "under 0.45"),
    ("tables_uneven_vgs.toml", TableError, "whole number"),
    ("tables_unknown_corner.toml", TableError, "corners must be taken from"),
    ("no_such_tables.toml", TableError, "cannot read"),
])
def test_bad_table_files_fail(case, error, words):
    with pytest.raises(error, match=words):
        tables.load_spec(CASES / case)


def test_pmos_deck_turns_the_sources_round(table_spec):
    deck = tables.deck(table_spec, "sg13_hv_pmos", "ss", -40)
    assert "mos_ss" in deck and ".temp -40" in deck
    assert "vg 0 g 0" in deck and "vd5 0 d5 3.3" in deck and "vb2 b2 0 1.2" in deck
    deck = tables.deck(table_spec, "sg13_hv_nmos", "ss", -40)
    assert "vg g 0 0" in deck and "vd5 d5 0 3.3" in deck and "vb2 0 b2 1.2" in deck


# ---------------------------------------------------------------- runs that go wrong

@pytest.mark.parametrize("fake, error, words", [
    ("ngspice_exits_1.sh", spice.SpiceError, "ended with code 1"),
    ("ngspice_writes_nothing.sh", spice.SpiceError, "no raw file"),
    ("ngspice_garbled_raw.sh", spice.SpiceError, "holds no data"),
    ("ngspice_short_sweep.sh", TableError, "the sweep has 67 points, expected 133"),
    ("ngspice_lost_vector.sh", spice.SpiceError, "no vector"),
])
def test_a_failed_run_leaves_no_table(table_spec, tmp_path, fake, error, words):
    stale = tables.table_path(tmp_path, "sg13_hv_nmos")
    stale.write_text("left by an earlier build")
    with pytest.raises(error, match=words):
        tables.build(one_run(table_spec), tmp_path, workers=1, executable=str(CASES / fake))
    assert not stale.exists()


def test_missing_ngspice_fails(table_spec, tmp_path):
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        tables.build(one_run(table_spec), tmp_path, workers=1, executable="ngspice-nosuch")


def test_two_builds_give_the_same_numbers(table_spec, tmp_path):
    spec = dataclasses.replace(table_spec, corners=("tt", "ss"), temps=(27.0,))
    first = tables.build(spec, tmp_path / "first", workers=1)
    second = tables.build(spec, tmp_path / "second", workers=2)
    for a, b in zip(first, second):
        with np.load(a) as left, np.load(b) as right:
            assert left.files == right.files
            for key in left.files:
                assert np.array_equal(left[key], right[key]), key


def test_built_tables_hold_every_corner_and_temperature(device_tables, table_spec):
    for device in table_spec.lengths:
        table = device_tables.device(device)
        assert table.corners == list(table_spec.corners)
        assert table.temps == list(table_spec.temps)
        assert table.data["id_w"].shape == (5, 3, 8, 6, 3, 133)


# ---------------------------------------------------------------- planted bugs

def patched_build(tmp_path, patch):
    """Build tt, 27 C tables with a patched copy of the generator, then check them."""
    copy = tmp_path / "copy"
    (copy / "tests").mkdir(parents=True)
    subprocess.run(["cp", "-r", str(ROOT / "amatchsizer"), str(ROOT / "designs"), str(copy)], check=True)
    subprocess.run(["cp", "-r", str(CASES), str(copy / "tests")], check=True)
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = "\n".join([
        "import dataclasses, sys",
        "from amatchsizer import devicecheck, tables",
        "from amatchsizer.lookup import Tables",
        "spec = tables.load_spec('designs/tables.toml')",
        "spec = dataclasses.replace(spec, corners=('tt',), temps=(27.0,))",
        "tables.build(spec, 'build/tables')",
        "cases = [p for p in devicecheck.load_cases('tests/cases/table_points.toml')",
        "         if p.corner == 'tt' and p.temp == 27]",
        "results = devicecheck.run(cases, Tables('build/tables'), 'build/tables/check')",
        "print(devicecheck.report(results))",
        "sys.exit(0 if all(r.passed for r in results) else 1)",
    ])
    return subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"],
                               "PYTHONPATH": str(copy)})


def test_overlap_left_out_is_caught(tmp_path):
    result = patched_build(tmp_path, "tables_drop_overlap.patch")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "nmos_saturation_cap      cgg_w" in result.stdout
    failed = [line for line in result.stdout.splitlines() if line.endswith("FAIL")]
    assert {line.split()[0] for line in failed} >= {"nmos_saturation_cap", "pmos_saturation_cap",
                                                     "nmos_weak_cap", "pmos_weak_cap"}


def test_gate_bulk_overlap_left_out_is_caught(tmp_path):
    result = patched_build(tmp_path, "tables_drop_gate_bulk.patch")
    assert result.returncode == 1, result.stdout + result.stderr
    failed = [line.split()[:2] for line in result.stdout.splitlines() if line.endswith("FAIL")]
    assert ["nmos_weak_cap", "cgg_w"] in failed


def test_flipped_cgd_is_refused(tmp_path):
    result = patched_build(tmp_path, "tables_flip_cgd.patch")
    assert result.returncode != 0
    assert "Cgd is not positive everywhere" in result.stderr
