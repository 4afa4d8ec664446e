from pathlib import Path

import pytest

from amatchsizer import design, layout

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def pair():
    return design.load(ROOT / "designs" / "ldo.toml")["pair"]


@pytest.fixture(scope="session")
def pair_gds(pair, tmp_path_factory):
    """The pair cell as the generator draws it, built afresh with Magic."""
    return layout.build(pair, tmp_path_factory.mktemp("layout"))
