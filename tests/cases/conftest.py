import pytest

from wheelwright_cells.build import build_kit
from wheelwright_cells.kits import get_kit


@pytest.fixture(scope="session")
def kit():
    return get_kit("sg13g2")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    build_kit("sg13g2", root)
    return root / "sg13g2"
