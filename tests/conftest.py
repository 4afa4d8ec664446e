import os
import subprocess
import sys
from pathlib import Path

import pytest

from amatchsizer import design, layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "ldo.toml"

# the released variant's build, or the one that AMATCHSIZER_VARIANT names
VARIANT = design.variant(DESIGN, os.environ.get("AMATCHSIZER_VARIANT") or None).name
BUILD = ROOT / "build" / VARIANT
CELLS = ROOT / "cells" / VARIANT
SIZING = BUILD / "ldo" / "sizing.json"
NETLIST = BUILD / "netlist" / "ldo.spice"
BENCHES = BUILD / "benches"


def pytest_configure(config):
    config.addinivalue_line("markers", "variant: reads the built sizing or schematic of the variant under test; "
                            "CI runs these for every variant that it does not sign off")
    config.addinivalue_line("markers", "fast_path: reads the fast path of the variant under test, and runs "
                            "only for a variant with the fast path")


def pytest_collection_modifyitems(config, items):
    """A variant without the fast path leaves out the tests of its built fast path, by name."""
    if design.variant(DESIGN, VARIANT).fast_path:
        return
    left = [item for item in items if item.get_closest_marker("fast_path")]
    if left:
        config.hook.pytest_deselected(items=left)
        items[:] = [item for item in items if not item.get_closest_marker("fast_path")]
        print(f"\nvariant {VARIANT} has no fast path, so these run with its fast-path variant instead: "
              + ", ".join(item.name for item in left))


def patched_copy(folder, patch, extra=()):
    """A copy of the package, and of the project folders in extra, with one planted bug applied."""
    copy = folder / "copy"
    copy.mkdir()
    for name in extra:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["cp", "-r", str(ROOT / name), str(copy / name)], check=True)
    subprocess.run(["cp", "-r", str(ROOT / "amatchsizer"), str(copy)], check=True)
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


def run_in(copy, lines):
    """A Python script run in copy, with the package imported from there."""
    return subprocess.run([sys.executable, "-c", "\n".join(lines)], cwd=copy, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"],
                               "PYTHONPATH": str(copy)})


def chosen_regulator(sizing_summary, tables, pass_w_um=None):
    """The regulator at the stability sizing's choice, around the sized first stage; with no
    pass width it chooses its own."""
    from amatchsizer import regulator, stability

    reg = stability.chosen(sizing_summary, DESIGN, tables)
    return regulator.Regulator(reg.plan, reg.first, tables, reg.passives, reg.choice, pass_w_um)


def edited_copy(source, folder, old, new):
    """A copy of source in folder with the first old replaced by new."""
    text = source.read_text()
    assert old in text
    path = folder / source.name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="session")
def sizing_summary():
    """What make sizing wrote; a missing file fails the tests that read it."""
    import json

    return json.loads(SIZING.read_text())


@pytest.fixture(scope="session")
def regulator():
    """The matched arrays as the sizer sized them."""
    return design.load(SIZING)


@pytest.fixture(scope="session")
def pair(regulator):
    return regulator["pair"]


@pytest.fixture(scope="session")
def drawn(regulator, tmp_path_factory):
    """Every matched array of the regulator as the generator draws it, built afresh with Magic."""
    folder = tmp_path_factory.mktemp("layout")
    return {key: layout.build(regulator[key], folder) for key in design.ARRAYS}


@pytest.fixture(scope="session")
def pair_gds(drawn):
    return drawn["pair"]


TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="session")
def device_tables():
    """The tables that make tables built; a missing table fails the tests that read it."""
    from amatchsizer.lookup import Tables

    tables = Tables(TABLES)
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        tables.device(device)
    return tables


@pytest.fixture(scope="session")
def table_spec():
    from amatchsizer import tables

    return tables.load_spec(ROOT / "designs" / "tables.toml")
