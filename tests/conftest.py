import os
from pathlib import Path

import pytest

from lovprim.__main__ import build
from lovprim.tech import sky130

ROOT = Path(__file__).resolve().parent.parent
GRID = ROOT / "tests" / "cases" / "primitives.toml"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(GRID, out)
    return out


def write_combined_models(folder):
    """Write models.spice into folder, including the combined models at tt."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    combined = Path(root) / sky130.COMBINED
    missing = [name for name in sky130.model_files("tt") if not (combined / name).is_file()]
    if missing:
        pytest.fail(f"no {', '.join(missing)} under {combined}")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1"]
    lines += [f'.include "{combined / name}"' for name in sky130.model_files("tt")]
    (folder / "models.spice").write_text("\n".join(lines) + "\n")
