import argparse
import concurrent.futures
import csv
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "groups.csv"

# Run as a plain script, so reach the package by its path.
sys.path.insert(0, str(HERE.parent.parent / "src"))
from lovprim.ngspice import TROUBLE, SimulationError, run_batch

CONFIG = "signoff/comparator.toml"
FIGURES = ("offset_mv", "offset_first_mv")
GROUPS = (
    "latch_cross_nfet", "latch_cross_pfet", "latch_input", "latch_clocked",
    "preamplifier_loads", "preamplifier_pair", "autozero_switches", "neutralisers",
    "equaliser_clamps", "rest",
)

DEVICE = re.compile(r"^(X\S*) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__([np])fet_g5v0d10v5)(\s.*)?$")
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")

# The kit's device subcircuit divides only its mismatch terms by sqrt(mult), and its
# transistor line takes no multiplier, so a large mult removes a device's mismatch
# and leaves the draws of every other device where they were.
QUIET = " mult=1e6"


class Failure(Exception):
    pass


def group_of(drain, gate, source, kind):
    """The group of an extracted transistor, from its terminals' net names."""
    ends = {drain, source}
    latch = any(net.startswith("xlatch_") for net in (drain, gate, source)) or ends & {"oa", "ob"}
    if ends == {"clk"} and gate in ("da", "db"):
        return "neutralisers"
    if latch and gate in ("da", "db"):
        return "latch_input"
    if latch and gate in ("oa", "ob"):
        return "latch_cross_nfet" if kind == "n" else "latch_cross_pfet"
    if latch and gate == "clk":
        return "latch_clocked"
    if gate in ("ga", "gb"):
        return "preamplifier_pair"
    if ends & {"ga", "gb"}:
        return "autozero_switches"
    if gate in ("equalise", "equaliseb") and ends & {"da", "db", "pbias"}:
        return "equaliser_clamps"
    if gate in ("da", "db", "pbias") and ends & {"da", "db"}:
        return "preamplifier_loads"
    return "rest"


def quieted(netlist, keep):
    """The netlist with every transistor's mismatch removed but those of the groups in keep."""
    lines, counts = [], dict.fromkeys(GROUPS, 0)
    for line in netlist.splitlines():
        match = DEVICE.match(line)
        if line.startswith("X") and "fet_g5v0d10v5" in line and not match:
            raise Failure(f"cannot read the transistor {line!r}")
        if match:
            if "mult=" in line:
                raise Failure(f"the transistor {match[1]} already has a mult")
            group = group_of(match[2], match[3], match[4], match[7])
            counts[group] += 1
            if group not in keep:
                line += QUIET
        lines.append(line)
    return "\n".join(lines) + "\n", counts


def once(log, name, where):
    found = [value for key, value in PRINTED.findall(log) if key == name]
    if len(found) > 1:
        raise Failure(f"{where}: {name} printed {len(found)} times")
    return float(found[0]) if found else None


def rerun(source, folder, keep, spice):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist, counts = quieted((source / "cells.spice").read_text(), keep)
    (folder / "cells.spice").write_text(netlist)
    shutil.copy(source / "run.sp", folder / "run.sp")
    log = run_batch(folder, "run.sp", spice)
    return counts, [once(log, name, folder / "run.log") for name in FIGURES]


def rms(values):
    values = [value for value in values if value is not None]
    return math.sqrt(sum(value * value for value in values) / len(values)) if values else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/offset_sources/generate.py")
    parser.add_argument("corner")
    parser.add_argument("--samples", type=int, default=12)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            print(f"offset_sources: error: {tool} is not on PATH", file=sys.stderr)
            return 1
    root = Path(arguments.root).resolve()
    corner = arguments.corner

    try:
        # extracted runs with every mismatch
        command = ["signoff", "sim", CONFIG, "offset", "--corner", corner,
                   "--samples", str(arguments.samples), "-j", str(arguments.jobs)]
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)

        # A missed row also ends signoff sim with 1, which the study expects before a mend.
        if done.returncode not in (0, 1) or "Not a sign-off." not in done.stdout + done.stderr:
            raise Failure(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
        out = root / "build" / "signoff" / "comparator.sim.offset"
        sources = {}
        for folder in (out / "spec" / "offset").iterdir():
            match = SAMPLE.match(folder.name)
            if match and match[1] == corner:
                sources[int(match[2])] = folder
        if sorted(sources) != list(range(1, arguments.samples + 1)):
            raise Failure(f"{out}: not the {arguments.samples} samples at {corner}")
        for source in sources.values():
            if TROUBLE.search((source / "run.log").read_text(errors="replace")):
                raise Failure(f"{source / 'run.log'}: ngspice reported an error")

        # one rerun a group and sample
        jobs = {}
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            for label, keep in [("all", GROUPS), *((group, (group,)) for group in GROUPS),
                                ("none", ())]:
                for sample, source in sorted(sources.items()):
                    folder = root / "build" / "offset_sources" / corner / label / f"sample_{sample}"
                    jobs[label, sample] = pool.submit(rerun, source, folder, keep, out / "spice")
            results = {key: job.result() for key, job in jobs.items()}

        # the copy with every mismatch must repeat the sign-off run
        for sample, source in sorted(sources.items()):
            log = (source / "run.log").read_text(errors="replace")
            printed = [once(log, name, source / "run.log") for name in FIGURES]
            if printed != results["all", sample][1]:
                raise Failure(f"sample {sample}: the copy with every mismatch printed "
                              f"{results['all', sample][1]}, sign-off {printed}")
    except (Failure, SimulationError, OSError) as error:
        print(f"offset_sources: error: {error}", file=sys.stderr)
        return 1

    rows = []
    for label in ["all", *GROUPS, "none"]:
        counts, _ = results[label, 1]
        figures = [results[label, sample][1] for sample in sorted(sources)]
        devices = sum(counts.values()) if label in ("all", "none") else counts[label]
        row = [label, devices]
        for index, name in enumerate(FIGURES):
            values = [figure[index] for figure in figures]
            spread = rms(values)
            row += [sum(value is None for value in values),
                    "" if spread is None else f"{spread:.4f}"]
        row += [" ".join("" if figure[0] is None else f"{figure[0]:.4f}" for figure in figures)]
        rows.append(row)
        print(f"offset_sources {label}: {devices} transistors, rms offset_mv {row[3]}, "
              f"rms offset_first_mv {row[5]}")

    output = Path(arguments.out)
    with open(output, "w", newline="") as stream:
        stream.write(f"# generated by studies/offset_sources/generate.py at {corner}; "
                     "must not be edited\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["mismatch_kept", "transistors", "offset_void", "offset_rms_mv",
                         "first_void", "first_rms_mv", "offset_mv_by_sample"])
        writer.writerows(rows)
    print(f"wrote {output}, a generated file")
    return 0


if __name__ == "__main__":
    sys.exit(main())
