import dataclasses

import numpy as np
import pytest

from amatchsizer import spice, tables
from amatchsizer.kit import KitError
from amatchsizer.tables import QUANTITIES, TableError

from conftest import CASES, patched_copy, run_in


def one_run(spec, device="sg13_hv_nmos"):
    """The real axes, cut to one device at tt and 27 C."""
    return dataclasses.replace(spec, corners=("tt",), temps=(27.0,),
                               lengths={device: spec.lengths[device]})


# ---------------------------------------------------------------- the table file

def test_table_file_loads(table_spec):
    assert table_spec.w_um / table_spec.ng == 5.0
    assert len(table_spec.vgs) == 133
    assert table_spec.vgs[-1] == 3.3
    assert len(table_spec.runs()) == len(table_spec.lengths) * len(table_spec.corners) * len(table_spec.temps) == 30
    assert (table_spec.vds[0], table_spec.vds[-1]) == (0.1, 3.3)
    assert (table_spec.vsb[0], table_spec.vsb[-1]) == (0.0, 1.2)
    assert all(lengths[-1] == 10.0 for lengths in table_spec.lengths.values())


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
    j, k = table_spec.vds.index(3.3), table_spec.vsb.index(1.2)
    deck = tables.deck(table_spec, "sg13_hv_pmos", "ss", -40)
    assert "mos_ss" in deck and ".temp -40" in deck
    assert "vg 0 g 0" in deck and f"vd{j} 0 d{j} 3.3" in deck and f"vb{k} b{k} 0 1.2" in deck
    deck = tables.deck(table_spec, "sg13_hv_nmos", "ss", -40)
    assert "vg g 0 0" in deck and f"vd{j} d{j} 0 3.3" in deck and f"vb{k} 0 b{k} 1.2" in deck


def test_deck_holds_one_instance_for_each_length_drain_and_body_bias(table_spec):
    for device, lengths in table_spec.lengths.items():
        deck = tables.deck(table_spec, device, "tt", 27)
        count = sum(line.startswith("xl") for line in deck.splitlines())
        assert count == len(lengths) * len(table_spec.vds) * len(table_spec.vsb)
        assert "[cdg]" in deck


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
    assert not list((tmp_path / "first" / "runs").rglob("*.raw"))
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
        assert table.l_um.tolist() == list(table_spec.lengths[device])
        assert table.vds.tolist() == list(table_spec.vds)
        assert table.vsb.tolist() == list(table_spec.vsb)
        shape = (len(table_spec.corners), len(table_spec.temps), len(table_spec.lengths[device]),
                 len(table_spec.vds), len(table_spec.vsb), len(table_spec.vgs))
        for q in QUANTITIES:
            assert table.data[q].shape == shape, q


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_built_ft_is_at_least_ft_cgg(device_tables, device):
    data = device_tables.device(device).data
    # where gm is negative (PMOS gate-induced drain leakage near VGS = 0) both are negative,
    # so the ratio is checked everywhere and the values where gm is positive
    assert np.all(data["ft"] / data["ft_cgg"] >= 1.0)
    rising = data["ft_cgg"] > 0
    assert np.all(data["ft"][rising] >= data["ft_cgg"][rising])


# ---------------------------------------------------------------- one run read back

def fake_run(spec, device, cgg, cdg, cgdol=0.1e-15):
    """Operating-point vectors of one instance, every value flat along the sweep."""
    flat = np.ones(len(spec.vgs))
    values = {"ids": 1e-6, "gm": 1e-5, "gds": 1e-7, "cgg": cgg, "cgs": 0.5e-15, "cgd": 0.2e-15,
              "cdg": cdg - cgdol, "cgsol": 0.0, "cgdol": cgdol, "lp_cgbov": 0.0, "vth": 0.5, "vdss": 0.1}
    raw = {"v(v-sweep)": np.array(spec.vgs)}
    for var, value in values.items():
        raw[tables.op_vector(tables.instance(0, 0, 0), device, var)] = value * flat
    return raw


@pytest.fixture
def one_instance(table_spec):
    return dataclasses.replace(table_spec, vds=(1.0,), vsb=(0.0,), lengths={"sg13_hv_nmos": (1.0,)})


@pytest.mark.parametrize("share", [0.99, -0.99])
def test_ft_takes_the_drain_current_of_cdg(one_instance, share):
    cgg = 2e-15 - 0.1e-15
    result = tables.read_run(fake_run(one_instance, "sg13_hv_nmos", cgg, share * 2e-15), one_instance,
                             "sg13_hv_nmos", "fake")
    total = 2e-15
    assert result["ft_cgg"][0, 0, 0, 0] == pytest.approx(1e-5 / (2 * np.pi * total))
    assert result["ft"][0, 0, 0, 0] == pytest.approx(1e-5 / (2 * np.pi * total * np.sqrt(1 - share ** 2)))


@pytest.mark.parametrize("share", [1.0, 1.01, -1.01])
def test_cdg_as_large_as_cgg_is_refused(one_instance, share):
    cgg = 2e-15 - 0.1e-15
    with pytest.raises(TableError, match="Cdg is not smaller than Cgg everywhere"):
        tables.read_run(fake_run(one_instance, "sg13_hv_nmos", cgg, share * 2e-15), one_instance,
                        "sg13_hv_nmos", "fake")


# ---------------------------------------------------------------- planted bugs

def patched_build(tmp_path, patch):
    """Build tt, 27 C tables with a patched copy of the generator, then check them."""
    copy = patched_copy(tmp_path, patch, extra=("designs", "tests/cases"))
    return run_in(copy, [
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


def test_overlap_left_out_is_refused(tmp_path):
    # PSP's intrinsic cgg alone is smaller than the drain's Cdg with its overlap somewhere,
    # so the generator refuses the run before any second simulation
    result = patched_build(tmp_path, "tables_drop_overlap.patch")
    assert result.returncode != 0
    assert "Cdg is not smaller than Cgg everywhere" in result.stderr


def test_gate_bulk_overlap_left_out_is_caught(tmp_path):
    result = patched_build(tmp_path, "tables_drop_gate_bulk.patch")
    assert result.returncode == 1, result.stdout + result.stderr
    failed = [line.split()[:2] for line in result.stdout.splitlines() if line.endswith("FAIL")]
    assert ["nmos_weak_cap", "cgg_w"] in failed


def test_flipped_cgd_is_refused(tmp_path):
    result = patched_build(tmp_path, "tables_flip_cgd.patch")
    assert result.returncode != 0
    assert "Cgd is not positive everywhere" in result.stderr


def test_ft_without_the_drain_current_is_caught(tmp_path):
    result = patched_build(tmp_path, "tables_ft_without_cdg.patch")
    assert result.returncode == 1, result.stdout + result.stderr
    failed = [line.split()[:2] for line in result.stdout.splitlines() if line.endswith("FAIL")]
    assert sorted(failed) == sorted([name, "ft"] for name in ("nmos_ft", "pmos_ft", "nmos_ft_long", "pmos_ft_long"))
