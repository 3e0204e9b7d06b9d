from pathlib import Path

import pytest

from lovprim.__main__ import build

ROOT = Path(__file__).resolve().parent.parent
GRID = ROOT / "tests" / "cases" / "primitives.toml"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(GRID, out)
    return out
