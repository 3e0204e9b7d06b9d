import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STANDINS = ROOT / "tests" / "benches"
PAIR = "diffpair_nfet_w2_l1_f4"
BENCH_OFFSET = "voffset ga ina 0"
STANDIN_OFFSET = "voffset ga ina 5m"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*$", re.IGNORECASE)
TROUBLE = re.compile(r"^\s*error\b|\bfailed\b", re.IGNORECASE | re.MULTILINE)

# Include the thick-oxide nfet alone rather than the tt section of sky130.lib.spice,
# which loads every device of the kit and takes about 17 s. Its files need the kit's
# scale option and LOD parameters, and the mismatch slopes with mismatch switched off.
KIT_FILES = (
    "libs.tech/ngspice/parameters/lod.spice",
    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_g5v0d10v5__mismatch.corner.spice",
    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_g5v0d10v5__tt.corner.spice",
)


def simulate(deck, folder, search_path=None):
    # Set num_threads in a .spiceinit of the run's own: ngspice takes its thread count
    # from it, two when it is unset, and ignores OMP_NUM_THREADS. Two threads a run
    # made the noise bench's test six times slower on two busy cores.
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    if search_path is not None:
        environment["PATH"] = search_path
    program = shutil.which("ngspice", path=environment.get("PATH"))
    if program is None:
        pytest.fail("ngspice is not on PATH")
    if not Path(deck).is_file():
        pytest.fail(f"no deck {deck}")
    run = subprocess.run(
        [program, "-b", str(deck)],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    log = run.stdout + run.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
    return run.returncode, log, figures


def figure(deck, folder, name):
    code, log, figures = simulate(deck, folder)
    assert code == 0, log
    assert not TROUBLE.search(log), log
    assert len(figures.get(name, [])) == 1, log
    return figures[name][0]


def body(deck):
    return deck.read_text().splitlines()[1:]


def run_standin(tmp_path, name, changes=()):
    """Run the stand-in deck of a bench with each (old, new) replaced once."""
    text = (STANDINS / f"{name}_standin.sp").read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(text)
    return simulate(deck, tmp_path)


@pytest.fixture
def pair_folder(tmp_path, built):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    missing = [name for name in KIT_FILES if not (kit / name).is_file()]
    if missing:
        pytest.fail(f"no {', '.join(missing)} under {kit}")
    lines = [".option scale=1.0u", ".param mc_mm_switch=0"]
    lines += [f'.include "{kit / name}"' for name in KIT_FILES]
    (tmp_path / "models.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(built / "spice" / f"{PAIR}.spice", tmp_path)
    return tmp_path


def test_mirror_standin_ends_with_the_bench():
    bench = body(BENCHES / "mirror.sp")
    assert body(STANDINS / "mirror_ratio.sp")[-len(bench):] == bench


def test_pair_standin_ends_with_the_bench():
    bench = body(BENCHES / "pair.sp")
    assert bench.count(BENCH_OFFSET) == 1
    expected = [STANDIN_OFFSET if line == BENCH_OFFSET else line for line in bench]
    assert body(STANDINS / "pair_offset.sp")[-len(expected):] == expected


def test_mirror_standin_prints_its_ratio_error(tmp_path):
    error = figure(STANDINS / "mirror_ratio.sp", tmp_path, "ratio_error_pct")
    assert error == pytest.approx(3.0, abs=0.1)


def test_pair_standin_prints_its_offset(pair_folder):
    offset = figure(STANDINS / "pair_offset.sp", pair_folder, "offset_mv")
    assert offset == pytest.approx(5.0, rel=0.02)


@pytest.mark.parametrize("offset", ["40m", "-40m"])
def test_pair_offset_outside_the_window_prints_no_figure(pair_folder, offset):
    text = (STANDINS / "pair_offset.sp").read_text()
    assert text.count(STANDIN_OFFSET) == 1
    deck = pair_folder / "outside.sp"
    deck.write_text(text.replace(STANDIN_OFFSET, f"voffset ga ina {offset}"))
    code, log, figures = simulate(deck, pair_folder)
    assert "offset_mv" not in figures, log
    assert code != 0 or TROUBLE.search(log), log


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        simulate(STANDINS / "mirror_ratio.sp", tmp_path, search_path=str(tmp_path))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no deck"):
        simulate(tmp_path / "absent.sp", tmp_path)


def test_caparray_standin_ends_with_the_bench():
    bench = body(BENCHES / "caparray.sp")
    assert body(STANDINS / "caparray_ratio.sp")[-len(bench):] == bench


def capacitor_error(values):
    total = sum(values)
    shares = [1 / 8, 1 / 8, 2 / 8, 4 / 8]
    return max(abs(value / total - share) / share * 100 for value, share in zip(values, shares))


# Group 4 holds half the array, so its error never exceeds the largest of the
# other three and no case can make it the worst alone.
@pytest.mark.parametrize("values", [(101, 100, 200, 400), (100, 101, 200, 400),
                                    (100, 100, 196, 404), (100, 100, 204, 396)])
def test_caparray_standin_prints_the_worst_group(tmp_path, values):
    text = (STANDINS / "caparray_ratio.sp").read_text()
    original = ["c1 top1 bot1 101f", "c2 top2 bot2 100f", "c3 top3 bot3 200f",
                "c4 top4 bot4 400f"]
    for line, value in zip(original, values):
        assert text.count(line) == 1
        text = text.replace(line, f"{line.rsplit(' ', 1)[0]} {value}f")
    deck = tmp_path / "caparray.sp"
    deck.write_text(text)
    error = figure(deck, tmp_path, "ratio_error_pct")
    assert error == pytest.approx(capacitor_error(values), abs=1e-3)


def test_simulate_runs_ngspice_with_one_thread(tmp_path):
    deck = tmp_path / "threads.sp"
    deck.write_text("threads\nv1 1 0 1\nr1 1 0 1\n.control\nop\necho \"threads = $num_threads\"\n.endc\n.end\n")
    code, log, figures = simulate(deck, tmp_path)
    assert code == 0, log
    assert figures["threads"] == [1.0], log
