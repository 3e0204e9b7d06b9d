import os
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


# the kit's combined continuous models at tt, as the sign-off command includes them
COMBINED = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)


def write_combined_models(folder):
    """Write models.spice into folder, including the combined models at tt."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in COMBINED if not (combined / name).is_file()]
    if missing:
        pytest.fail(f"no {', '.join(missing)} under {combined}")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1"]
    lines += [f'.include "{combined / name}"' for name in COMBINED]
    (folder / "models.spice").write_text("\n".join(lines) + "\n")
