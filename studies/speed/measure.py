import argparse
import csv
import os
import queue
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/comparator.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLES = 6
CORES = (2, 3, 4, 5, 6, 7)
RELTOL = ".option reltol=1e-4"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TRAN = re.compile(r"^tran (\S+) (\S+)$", re.MULTILINE)

# Compare only these figures of the noise bench. Its trials and agreement follow
# trnoise, which draws anew in every run.
FIGURES = {
    "offset": ("offset_mv",),
    "noaz": ("offset_mv",),
    "noise": ("sampled_noise_mv", "sampled_hand_mv", "sampled_mv", "density_nv", "share", "capacitance_ff"),
}


class MeasureError(Exception):
    pass


def option(text):
    return lambda deck: with_option(deck, text)


def with_option(deck, text):
    if deck.count(RELTOL + "\n") != 1:
        raise MeasureError(f"the deck has not one line {RELTOL!r}")
    return deck.replace(RELTOL + "\n", f"{RELTOL}\n.option {text}\n")


def tran(step=None, largest=None):
    def edit(deck):
        lines = TRAN.findall(deck)
        if len(lines) != 1:
            raise MeasureError(f"the deck has {len(lines)} tran lines, not one")
        old_step, stop = lines[0]
        new = f"tran {step or old_step} {stop}" + (f" 0 {largest}" if largest else "")
        return TRAN.sub(new, deck)
    return edit


SETTINGS = {
    "baseline": lambda deck: deck,
    "klu": option("klu"),
    "gear": option("method=gear"),
    "gear_maxord3": option("method=gear maxord=3"),
    "maxord1": option("maxord=1"),
    "tmax_5n": tran(largest="5n"),
    "tmax_10n": tran(largest="10n"),
    "step_4n": tran(step="4n"),
    "noinit": option("noinit"),
    "rshunt": option("rshunt=1e12"),
    "bypass": option("bypass=1"),
    "trtol": option("trtol=10"),
    "itl4": option("itl4=20"),
}
SEARCHES_ONLY = {"tmax_5n", "tmax_10n", "step_4n"}

# Count a sample as decided otherwise when its offset moves by more than 1 uV, well
# below the search's step of 15.6 uV and well above the spread of the trial inputs.
DECISION_MV = 0.001


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def failure(log, code):
    if code != 0:
        return f"ngspice exited with {code}"
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    return errors[0] if errors else ""


def decks(work, bench, corner, samples):
    """Run signoff sim once, and return its run folders and the spice folder of its .spiceinit."""
    out = work / "decks" / f"{bench}_{corner}"
    if not (out / "done").exists():
        shutil.rmtree(out, ignore_errors=True)
        command = ["taskset", "-c", str(CORES[CORNERS.index(corner)]), "signoff", "sim", CONFIG, bench,
                   "--schematic", "--corner", corner, "--samples", str(samples), "--out", str(out)]
        started = time.monotonic()
        result = subprocess.run(command, capture_output=True, text=True)
        (out / "signoff.log").parent.mkdir(parents=True, exist_ok=True)
        (out / "signoff.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{' '.join(command)} exited with {result.returncode}")
        (out / "done").write_text(f"{time.monotonic() - started:.1f}\n")
    runs = sorted((out / "spec" / bench).glob(f"{corner}*"))
    if len(runs) != max(1, samples):
        raise MeasureError(f"{out} holds {len(runs)} runs, not {max(1, samples)}")
    return out / "spice", runs


def reference(run, bench):
    log = (run / "run.log").read_text(errors="replace")
    found = figures(log)
    values = {}
    for name in FIGURES[bench]:
        if len(found.get(name, [])) != 1:
            raise MeasureError(f"{run / 'run.log'} prints {name} {len(found.get(name, []))} times")
        values[name] = found[name][0]
    return values


def simulate(job, cores):
    setting, bench, corner, spice, run, folder = job
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(run / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(SETTINGS[setting]((run / "run.sp").read_text()))
    environment = os.environ | {"SPICE_USERINIT_DIR": str(spice), "PDK": "sky130A", "OMP_NUM_THREADS": "1"}
    core = cores.get()
    try:
        started = time.monotonic()
        with open(folder / "run.log", "wb") as log:
            process = subprocess.Popen(["taskset", "-c", str(core), "ngspice", "-b", "run.sp"], cwd=folder,
                                       env=environment, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        seconds = time.monotonic() - started
    finally:
        cores.put(core)
    log = (folder / "run.log").read_text(errors="replace")
    return seconds, usage.ru_utime + usage.ru_stime, failure(log, process.returncode), figures(log)


def measure(work, settings, benches):
    jobs, expected = [], {}
    for bench in benches:
        for corner in (("tt",) if bench == "noise" else CORNERS):
            spice, runs = decks(work, bench, corner, 0 if bench == "noise" else SAMPLES)
            for run in runs:
                expected[bench, run.name] = reference(run, bench)
                for setting in settings:
                    if bench == "noise" and setting in SEARCHES_ONLY:
                        continue
                    jobs.append((setting, bench, corner, spice, run, work / setting / bench / run.name))
    cores = queue.Queue()
    for core in CORES:
        cores.put(core)
    with ThreadPoolExecutor(len(CORES)) as pool:
        results = list(pool.map(lambda job: simulate(job, cores), jobs))

    rows = []
    for (setting, bench, corner, _, run, _), (seconds, cpu, error, found) in zip(jobs, results):
        row = {"setting": setting, "bench": bench, "corner": corner, "run": run.name,
               "seconds": f"{seconds:.2f}", "cpu_seconds": f"{cpu:.2f}", "error": error}
        same = not error
        for name, value in expected[bench, run.name].items():
            got = found.get(name, [])
            row[name] = " ".join(got)
            same = same and got == [value]
        row["matched"] = "yes" if same else "no"
        rows.append(row)
    names = sorted({name for row in rows for name in row} - {"setting", "bench", "corner", "run", "seconds",
                                                            "cpu_seconds", "error", "matched"})
    with open(work / "runs.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, ["setting", "bench", "corner", "run", "seconds", "cpu_seconds", "matched",
                                         "error", *names], restval="")
        writer.writeheader()
        writer.writerows(rows)
    return rows, expected


def recorded(work):
    """The rows of an earlier measurement, and the figures of signoff's own runs."""
    with open(work / "runs.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise MeasureError(f"{work / 'runs.csv'} holds no runs")
    expected = {}
    for row in rows:
        run = work / "decks" / f"{row['bench']}_{row['corner']}" / "spec" / row["bench"] / row["run"]
        expected[row["bench"], row["run"]] = reference(run, row["bench"])
    return rows, expected


def largest_change(rows, reference):
    """The greatest difference of any figure from the reference run's, or None when a figure is missing."""
    largest = 0.0
    for row in rows:
        for name, value in reference[row["bench"], row["run"]].items():
            if row["error"] or not row.get(name) or " " in row[name]:
                return None
            largest = max(largest, abs(float(row[name]) - float(value)))
    return largest


def decided_otherwise(rows, reference):
    """How many samples' offsets moved by more than DECISION_MV, or lack a figure."""
    count = 0
    for row in rows:
        expected = float(reference[row["bench"], row["run"]]["offset_mv"])
        try:
            count += abs(float(row["offset_mv"]) - expected) > DECISION_MV
        except ValueError:
            count += 1
    return count


def summary(rows, reference):
    lines = []
    keys = sorted({(row["bench"], row["setting"]) for row in rows},
                  key=lambda key: (key[0], list(SETTINGS).index(key[1])))
    for bench, setting in keys:
        chosen = [row for row in rows if row["bench"] == bench and row["setting"] == setting]
        times = []
        for corner in CORNERS:
            cpu = [float(row["cpu_seconds"]) for row in chosen if row["corner"] == corner]
            if cpu:
                times.append(f"{corner} {statistics.mean(cpu):.2f}")
        wall = statistics.mean(float(row["seconds"]) for row in chosen)
        matched = sum(row["matched"] == "yes" for row in chosen)
        change = largest_change(chosen, reference)
        decisions = "" if bench == "noise" else f"{decided_otherwise(chosen, reference)} decided otherwise; "
        lines.append(f"{bench:6} {setting:13} cpu seconds per run {', '.join(times)}; wall {wall:.2f}; "
                     f"matched {matched} of {len(chosen)}; {decisions}"
                     + ("a figure missing" if change is None else f"largest change {change:.5f}"))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path)
    parser.add_argument("--settings", default=",".join(SETTINGS))
    parser.add_argument("--benches", default="offset,noaz,noise")
    parser.add_argument("--report", action="store_true", help="summarise the runs already in WORK")
    args = parser.parse_args()
    settings = args.settings.split(",")
    benches = args.benches.split(",")
    unknown = [name for name in settings if name not in SETTINGS] + [name for name in benches if name not in FIGURES]
    if unknown:
        sys.exit(f"unknown setting or bench: {', '.join(unknown)}")
    if not shutil.which("signoff") or not shutil.which("ngspice"):
        sys.exit("signoff and ngspice must be on PATH")
    try:
        if args.report:
            rows, reference = recorded(args.work.resolve())
        else:
            rows, reference = measure(args.work.resolve(), settings, benches)
    except (MeasureError, OSError) as error:
        sys.exit(f"measure: {error}")
    print(summary(rows, reference))
    if any(row["error"] for row in rows):
        sys.exit(1)


if __name__ == "__main__":
    main()
