import pytest

from lovprim.ngspice import SimulationError, printed, run_batch

BODY = "v1 a 0 1\nr1 a 0 1k\n"


def write(folder, name, text):
    (folder / name).write_text(text)
    return name


def test_a_clean_run_returns_its_log(tmp_path):
    deck = write(tmp_path, "clean.sp", f"clean\n{BODY}.control\nop\nprint v(a)\n.endc\n.end\n")
    log = run_batch(tmp_path, deck, tmp_path)
    assert "v(a) = 1" in log
    assert (tmp_path / "clean.log").read_text() == log


def test_an_error_in_the_log_fails_though_ngspice_exits_with_0(tmp_path):
    deck = write(tmp_path, "echoes.sp", f"echoes\n{BODY}.control\nop\necho Error: planted\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="reported an error"):
        run_batch(tmp_path, deck, tmp_path)


def test_an_unknown_subcircuit_fails(tmp_path):
    deck = write(tmp_path, "unknown.sp", "unknown\nv1 a 0 1\nx1 a 0 nokit_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run_batch(tmp_path, deck, tmp_path)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with"):
        run_batch(tmp_path, "missing.sp", tmp_path)


def test_printed_reads_each_figure_once():
    log = "Circuit: x\ntrial               =  -1.2e-04\ndelay_ns = 1.7061\n"
    assert printed(log, ("trial", "delay_ns"), "run.log") == {"trial": -1.2e-04, "delay_ns": 1.7061}


@pytest.mark.parametrize("log, message", [
    ("delay_ns = 1.7\n", "trial printed 0 times"),
    ("trial = 1\ntrial = 2\ndelay_ns = 1.7\n", "trial printed 2 times"),
    ("trial = slow\ndelay_ns = 1.7\n", "trial is not a number"),
], ids=["missing", "printed twice", "garbled"])
def test_printed_refuses_a_missing_repeated_or_garbled_figure(log, message):
    with pytest.raises(SimulationError, match=message):
        printed(log, ("trial", "delay_ns"), "run.log")
