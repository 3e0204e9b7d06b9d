import argparse
import itertools
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUTPUT = HERE / "offset.csv"

# Run as a plain script, so reach the package by its path.
sys.path.insert(0, str(ROOT / "src"))
from lovprim.ngspice import TROUBLE, SimulationError, printed, run_batch

CONFIG = "signoff/comparator.toml"
CORNER = "tt"
SAMPLES = (1, 2, 3, 4, 5)
WINDOW = 2e-3
BRACKET = 5e-6
AGREEMENT = 20e-6
PROCESSES = 2
INCLUDE = ".include cells.spice"
NODE = re.compile(r"^(xdut\.\S+)\s+(\S+)$")

# Hold the trial's operating point to the bench's within a tenth of a millivolt.
# Another mismatch draw moves the gates by millivolts.
OPERATING_POINT_V = 1e-4

# A trial deck runs the bench's phases with every comparison at the common mode
# but those of the trial. Periods 0 and 4 are at full scale, periods 1 and 5
# auto-zero and periods 6 to 16 are the comparisons of a conversion, and the
# first trial goes on with five cycles of one full-scale period, one auto-zero
# period and one comparison, to period 31. The trial input stands from period
# applied on, and the decision of period read is taken. The gates' common mode
# settles over several auto-zero periods after the operating point, so a trial
# after a single auto-zero missed the bench by up to 41 uV.
KINDS = {
    "later": {"figure": "offset_mv", "applied": 7, "read": 16},
    "first": {"figure": "offset_first_mv", "applied": 31, "read": 31},
}
FULL_SCALE = (0, 4, 17, 20, 23, 26, 29)

DECK = """xdut vdd 0 inp inn ibias az clk outp outn comparator
vvdd vdd 0 {{vdd}}
ibias vdd ibias 5u

.param period = 83.33n
.param trial = {trial:.12e}
vcycle autozeroing 0 pwl(0 0
{cycle}
vaz az 0 pwl(0 {{vdd}} 0.2n 0
{autozero}
vclock clock 0 pulse(0 {{vdd}} {{period / 2 - 0.1n}} 0.2n 0.2n {{period / 2 - 0.2n}} {{period}})
bclk clk 0 v = v(clock) * (1 - v(autozeroing))

* full scale from the start of its period, common mode from the rise of az, trial
* input 5 ns after the fall of az or clk
vdiff diff 0 pwl(0 0
{full}
+ {{{applied} * period + 5n}} 0 {{{applied} * period + 5.2n}} {{trial}})
binp inp 0 v = {{vdd / 2}} + v(diff) / 2
binn inn 0 v = {{vdd / 2}} - v(diff) / 2

.option reltol=1e-4

.control
save v(diff) v(vdd) v(outp) v(outn)
tran 2n {stop:.6e}
meas tran trial find v(diff) at={read:.6e}
meas tran supply find v(vdd) at={read:.6e}
meas tran outp_late find v(outp) at={read:.6e}
meas tran outn_late find v(outn) at={read:.6e}
.endc
.end
"""


def phases(read):
    """The pwl points of autozeroing, az and the full-scale input before period read."""
    cycle, autozero, full = [], [], []
    for start in (period for period in FULL_SCALE if period + 1 < read):
        az = start + 1
        cycle.append(f"+ {{{az} * period}} 0 {{{az} * period + 0.2n}} 1 {{{az + 1} * period}} 1 "
                     f"{{{az + 1} * period + 0.2n}} 0")
        autozero.append(f"+ {{{az} * period}} 0 {{{az} * period + 0.2n}} {{vdd}} "
                        f"{{{az + 1} * period}} {{vdd}} {{{az + 1} * period + 0.2n}} 0")
        begin = f"{{{start} * period}} 0 {{{start} * period + 0.2n}}" if start else "0.2n"
        full.append(f"+ {begin} 1.5 {{{az} * period}} 1.5 {{{az} * period + 0.2n}} 0")
    return ("\n".join(cycle) + ")", "\n".join(autozero) + ")", "\n".join(full))


PERIOD = 83.33e-9

# Read each decision in the middle of the bench's window, 70 ns to 81 ns into the period.
LATE = 76e-9


class Failure(Exception):
    pass


class Stopped(Failure):
    pass


def bisect(decide, centre, window=WINDOW, bracket=BRACKET):
    """The bracket about the trip point of decide, which is True above it, within centre plus and minus window."""
    low, high = centre - window, centre + window
    decisions = set()
    while high - low > bracket:
        middle = (low + high) / 2
        above = decide(middle)
        decisions.add(above)
        if above:
            high = middle
        else:
            low = middle
    if decisions != {True, False}:
        raise Failure(f"the bisection ended at the edge of its window, {low * 1e6:.2f} uV to {high * 1e6:.2f} uV")
    return low, high


def figures(text, names, source):
    """The named figures of a log, each printed exactly once."""
    if TROUBLE.search(text):
        raise Failure(f"{source}: ngspice reported an error")
    try:
        return printed(text, names, source)
    except SimulationError as error:
        raise Failure(str(error)) from None


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise Failure(f"{path}: {error.strerror}") from None


def operating_point(text, source):
    """The comparator's node voltages in the initial transient solution."""
    _, found, table = text.partition("Initial Transient Solution")
    nodes = {}
    for line in table.splitlines():
        match = NODE.match(line.strip())
        if match:
            try:
                nodes[match[1]] = float(match[2])
            except ValueError:
                raise Failure(f"{source}: {match[1]} is not a number: {match[2]}") from None
        elif nodes and not line.strip():
            break
    if not found or not nodes:
        raise Failure(f"{source}: no operating point of the comparator")
    return nodes


def decision(text, trial, source):
    """True when the decision read late in clk high is outp, False when it is outn."""
    values = figures(text, ("trial", "supply", "outp_late", "outn_late"), source)
    if abs(values["trial"] - trial) > 1e-8:
        raise Failure(f"{source}: the input was {values['trial']:.6e} V, not the trial {trial:.6e} V")
    supply, outp, outn = values["supply"], values["outp_late"], values["outn_late"]
    if outp > 0.9 * supply and outn < 0.1 * supply:
        return True
    if outn > 0.9 * supply and outp < 0.1 * supply:
        return False
    raise Failure(f"{source}: no decision, outp {outp:.3f} V and outn {outn:.3f} V")


def bench(work):
    """Run signoff sim, and return each sample's run folder and the folder of its .spiceinit."""
    out = work / "signoff"
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "offset", "--corner", CORNER, "--samples", str(len(SAMPLES)),
               "--out", str(out)]
    started = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    # signoff sim exits with 1 where a row is missed, which is no failure of the runs.
    if done.returncode not in (0, 1) or "Not a sign-off." not in done.stdout:
        raise Failure(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    runs = {}
    for sample in SAMPLES:
        folders = list((out / "spec" / "offset").glob(f"{CORNER}*_sample_{sample}"))
        if len(folders) != 1:
            raise Failure(f"no single run of sample {sample} under {out}")
        runs[sample] = folders[0]
    return out / "spice", runs, seconds


class Trials:
    def __init__(self, work, spice, runs):
        self.work = work
        self.spice = spice
        self.stopped = threading.Event()
        self.seconds = {kind: [] for kind in KINDS}
        self.headers, self.points, self.references = {}, {}, {}
        for sample, run in runs.items():
            deck = read(run / "run.sp")
            if deck.count(INCLUDE + "\n") != 1:
                raise Failure(f"{run / 'run.sp'} has not one line {INCLUDE!r}")
            self.headers[sample] = deck.partition(INCLUDE + "\n")[0]
            log = read(run / "run.log")
            self.references[sample] = figures(log, tuple(kind["figure"] for kind in KINDS.values()),
                                              run / "run.log")
            self.points[sample] = operating_point(log, run / "run.log")
            folder = work / "trials" / f"sample_{sample}"
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            shutil.copy(run / "cells.spice", folder / "cells.spice")

    def decide(self, sample, kind, index, trial):
        if self.stopped.is_set():
            raise Stopped("stopped after another bisection failed")
        folder = self.work / "trials" / f"sample_{sample}"
        name = f"{kind}_{index:02d}"
        timing = KINDS[kind]
        cycle, autozero, full = phases(timing["read"])
        deck = self.headers[sample] + INCLUDE + "\n" + DECK.format(
            trial=trial, applied=timing["applied"], stop=(timing["read"] + 1) * PERIOD,
            read=timing["read"] * PERIOD + LATE, cycle=cycle, autozero=autozero, full=full)
        (folder / f"{name}.sp").write_text(deck)

        started = time.monotonic()
        try:
            text = run_batch(folder, f"{name}.sp", self.spice)
        except SimulationError as error:
            raise Failure(str(error)) from None
        self.seconds[kind].append(time.monotonic() - started)
        source = folder / f"{name}.log"

        # same mismatch draw as the bench
        point = operating_point(text, source)
        reference = self.points[sample]
        if point.keys() != reference.keys():
            raise Failure(f"{source}: the comparator's nodes differ from the bench's")
        worst = max(abs(point[node] - reference[node]) for node in point)
        if worst > OPERATING_POINT_V:
            raise Failure(f"{source}: the operating point lies {worst * 1e3:.3f} mV from the bench's")
        return decision(text, trial, source)

    def trip_point(self, sample, kind):
        centre = self.references[sample][KINDS[kind]["figure"]] * 1e-3
        counter = itertools.count(1)
        try:
            low, high = bisect(lambda trial: self.decide(sample, kind, next(counter), trial), centre)
        except Stopped:
            raise
        except Failure as error:
            self.stopped.set()
            raise Failure(f"sample {sample}, {kind} comparisons: {error}") from None
        except BaseException:
            self.stopped.set()
            raise
        return (low + high) / 2


def commit():
    """The short commit of the worktree, marked when tracked files other than the table differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise Failure(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                             f":!{OUTPUT.relative_to(ROOT)}"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def table(references, found, at):
    rows = [f"# generated by studies/offset_check/generate.py at commit {at}; must not be edited",
            "sample,offset_uv,bisection_uv,difference_uv,offset_first_uv,bisection_first_uv,difference_first_uv"]
    for sample in SAMPLES:
        cells = [str(sample)]
        for kind, timing in KINDS.items():
            offset = references[sample][timing["figure"]] * 1e3
            bisection = found[sample, kind] * 1e6
            cells += [f"{offset:.2f}", f"{bisection:.2f}", f"{bisection - offset:.2f}"]
        rows.append(",".join(cells))
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/offset_check/generate.py")
    parser.add_argument("work", nargs="?", default=str(ROOT / "build" / "offset_check"))
    arguments = parser.parse_args(argv)
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            print(f"offset_check: error: {tool} is not on PATH", file=sys.stderr)
            return 1
    work = Path(arguments.work).resolve()
    try:
        at = commit()
        spice, runs, signoff_seconds = bench(work)
        print(f"offset_check: signoff sim took {signoff_seconds:.1f} s")
        trials = Trials(work, spice, runs)
        jobs = [(sample, kind) for sample in SAMPLES for kind in KINDS]
        started = time.monotonic()
        with ThreadPoolExecutor(PROCESSES) as pool:
            futures = {job: pool.submit(trials.trip_point, *job) for job in jobs}
        seconds = time.monotonic() - started

        # report the bisection that failed, not those it stopped
        errors = [future.exception() for future in futures.values() if future.exception()]
        if errors:
            raise next((error for error in errors if not isinstance(error, Stopped)), errors[0])
        found = {job: future.result() for job, future in futures.items()}
    except Failure as error:
        print(f"offset_check: error: {error}", file=sys.stderr)
        return 1

    for sample in SAMPLES:
        line = []
        for kind, timing in KINDS.items():
            difference = found[sample, kind] - trials.references[sample][timing["figure"]] * 1e-3
            verdict = "agrees" if abs(difference) <= AGREEMENT else "does not agree"
            line.append(f"{timing['figure']} {verdict}, {difference * 1e6:+.2f} uV")
        print(f"offset_check: sample {sample}: " + "; ".join(line))
    for kind, times in trials.seconds.items():
        print(f"offset_check: {len(times)} {kind} trials, {sum(times) / len(times):.1f} s each on average")
    print(f"offset_check: bisections took {seconds:.1f} s with {PROCESSES} ngspice processes at a time")
    OUTPUT.write_text(table(trials.references, found, at))
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
