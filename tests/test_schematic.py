import json
import os
import re
import shutil
import subprocess

import pytest

from amatchsizer import schematic, spice, topology
from amatchsizer.schematic import SchematicError

from conftest import BUILD, CASES, CELLS, DESIGN, ROOT

SIZES = CASES / "regulator_sizes.json"
FILES = ("ldo.sch", "ldo.sym", "ldo.spice")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The regulator's schematic, symbol and netlist from the prototype sizes."""
    folder = tmp_path_factory.mktemp("schematic")
    schematic.build(SIZES, folder)
    return folder


def instances(netlist):
    return {line.split()[0]: line.split() for line in netlist.read_text().splitlines()
            if line.startswith("X")}


def test_every_element_is_in_the_netlist_with_its_nets_and_sizes(built):
    found = instances(built / "ldo.spice")
    elements = topology.elements(schematic.load_sizes(SIZES))
    assert len(found) == len(elements)
    for element in elements:
        words = found[f"X{element.name}"]
        nets = list(element.nets.values())
        assert words[1:len(nets) + 1] == nets
        assert words[len(nets) + 1] == element.device
        values = dict(word.split("=", 1) for word in words[len(nets) + 2:])
        assert values["m"] == "1"
        for key in ("w", "l", "ng", "b"):
            assert values.get(key) == element.properties.get(key)


def test_pass_device_is_sixteen_units_of_five_fingers(built):
    found = instances(built / "ldo.spice")
    units = [words for name, words in found.items() if re.fullmatch(r"XMP_\d+", name)]
    assert len(units) == 16
    assert all(words[1:6] == ["VOUT", "PG", "VIN", "VIN", "sg13_hv_pmos"] for words in units)
    assert all("w=62.5u" in words and "ng=5" in words and "m=1" in words for words in units)


def test_subckt_line_holds_every_port_once_in_port_order(built):
    lines = (built / "ldo.spice").read_text().splitlines()
    assert [line for line in lines if line.lower().startswith(".subckt")] == \
        [".subckt ldo VIN VOUT VSENSE VREF VSS N2 PG"]
    pins = re.findall(r"^B 5 .*\{name=(\S+)", (built / "ldo.sym").read_text(), re.M)
    assert tuple(pins) == topology.PORTS


def test_files_say_they_are_generated_and_hold_no_absolute_path(built):
    for name in FILES:
        first = (built / name).read_text().splitlines()[0]
        assert "python -m amatchsizer schematic" in first
        assert str(built) not in first and "/" not in first
    for name in ("ldo.sch", "ldo.sym"):
        assert (built / name).read_text().startswith("v {xschem version=3.4.7 file_version=1.2 ")


def test_same_sizes_give_byte_equal_files(built, tmp_path):
    again = tmp_path / "another" / "clone"
    schematic.build(SIZES, again)
    for name in FILES:
        assert (again / name).read_bytes() == (built / name).read_bytes()


def sizes_without(folder, device):
    summary = json.loads(SIZES.read_text())
    del summary["regulator"]["devices"][device]
    path = folder / "sizing.json"
    path.write_text(json.dumps(summary))
    return path


def sizes_with(folder, device, key, value):
    summary = json.loads(SIZES.read_text())
    summary["regulator"]["devices"][device][key] = value
    path = folder / "sizing.json"
    path.write_text(json.dumps(summary))
    return path


def test_a_device_missing_from_the_sizes_fails(tmp_path):
    with pytest.raises(SchematicError, match="no size for device M5$"):
        schematic.build(sizes_without(tmp_path, "M5"), tmp_path / "out")


def test_a_unit_count_that_is_no_whole_number_fails(tmp_path):
    with pytest.raises(SchematicError, match="MP: instances must be a positive whole number"):
        schematic.build(sizes_with(tmp_path, "MP", "instances", "sixteen"), tmp_path / "out")


@pytest.mark.parametrize("case, words", [
    ("regulator_sizes_garbled.json", "not valid JSON"),
    ("sizing_no_arrays.json", "holds no regulator devices"),
    ("no_such_sizing.json", "cannot read the sizing"),
])
def test_bad_sizing_files_fail(case, words, tmp_path):
    with pytest.raises(SchematicError, match=words):
        schematic.build(CASES / case, tmp_path)


def test_command_line_fails_cleanly_on_a_garbled_sizing(tmp_path, capsys):
    from amatchsizer.__main__ import main

    assert main(["schematic", str(CASES / "regulator_sizes_garbled.json"), str(tmp_path)]) == 2
    assert "not valid JSON" in capsys.readouterr().err


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SchematicError, match="xschem is not on PATH"):
        schematic.build(SIZES, tmp_path / "out")


@pytest.mark.parametrize("stand_in, words", [
    ("xschem_exits_1.sh", "xschem ended with code 1"),
    ("xschem_writes_nothing.sh", "xschem wrote no netlist"),
    ("xschem_cuts_netlist.sh", "cut short"),
    ("xschem_drops_devices.sh", "the netlist lacks MB1_2, MB2_1"),
])
def test_xschem_failures_fail(stand_in, words, tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / stand_in, folder / "xschem")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SchematicError, match=words):
        schematic.build(SIZES, tmp_path / "out")


def test_dc_bench_regulates_at_the_typical_corner(built, tmp_path):
    """The dc bench's deck on the built netlist at tt, 27 C, typical resistors and caps, 2.5 V."""
    bench = schematic.build_bench(ROOT / "benches" / "dc.sch", built, tmp_path)
    assert re.search(r"^x1 vin vout vout vref 0 pg pg ldo$", bench.read_text(), re.M)
    models = spice.models_dir()
    deck = "\n".join([
        "* dc bench at the typical corner",
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
        ".param vdd=2.5",
        f".include {bench}",
        "",
    ])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(spice.spiceinit())
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    done = subprocess.run([executable, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    assert "Error" not in done.stdout + done.stderr

    figures = {}
    for name in ("vout", "iq_ua", "loadreg_mv_per_ma"):
        values = re.findall(rf"^{name} = (\S+)$", done.stdout, re.M)
        assert len(values) == 1, f"{name} printed {len(values)} times"
        figures[name] = float(values[0])
    assert 1.176 <= figures["vout"] <= 1.224
    assert 5 <= figures["iq_ua"] <= 80
    assert 0 <= figures["loadreg_mv_per_ma"] <= 0.5


# ---------------------------------------------------------------- committed copies

@pytest.mark.variant
@pytest.mark.parametrize("name, built", [("ldo.sch", "schematic"), ("ldo.sym", "schematic"),
                                         ("ldo.spice", "netlist")])
def test_committed_copy_is_the_built_one(name, built):
    path = BUILD / built / name
    if not path.is_file():
        pytest.fail("make schematic must run before the tests")
    assert (CELLS / name).read_text() == path.read_text(), f"renew {CELLS / name} from {path}"


def test_every_variant_has_its_committed_schematic():
    from amatchsizer import design

    _, found = design.variants(DESIGN)
    for variant in found:
        for name in FILES:
            assert (ROOT / "cells" / variant / name).is_file(), f"cells/{variant}/{name}"


def test_every_committed_cell_names_its_generator():
    paths = sorted(path for path in (ROOT / "cells").rglob("*") if path.is_file())
    assert paths
    for path in paths:
        first = path.read_text().splitlines()[0]
        assert re.search(r"(generated|written) by (python -m )?amatchsizer", first), f"{path.relative_to(ROOT)}: {first}"
