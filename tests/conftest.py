from pathlib import Path

import pytest

from amatchsizer import design, layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


SIZING = ROOT / "build" / "ldo" / "sizing.json"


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
