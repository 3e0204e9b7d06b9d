import argparse
import csv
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

# The recovery row runs at three supplies, and the study takes the nominal one.
SUPPLY = "3.3"
TIMES_NS = (190, 195, 200, 205)
EQUALISER = "equalise~d[ab] equaliseb~d[ab]"
GROUPS = (
    "",
    "equalise~db",
    EQUALISER,
    "equalise equaliseb xpulse_.*",
    *(f"{EQUALISER} {extra}" for extra in (
        "d[ab]~tail g[ab]~tail",
        "d[ab]~pbias",
        "d[ab]~vdd d[ab]~vss",
        "d[ab]~g[ab]",
        "d[ab]~az d[ab]~azb g[ab]~azb g[ab]~az",
        "d[ab]~clk d[ab]~xlatch_.*",
        "xlatch_.* oa ob",
    )),
)

CAPACITOR = re.compile(r"^Cw\S* (\S+) (\S+) (\S+)$")
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
MEASURED = re.compile(r"^(difference_\d+ns)\s+=\s+(\S+)", re.MULTILINE)


class Failure(Exception):
    pass


def removes(group):
    """A test of a capacitor's two nets against the group's terms, each a net or a pair a~b."""
    tests = []
    for term in group.split():
        parts = [re.compile(part) for part in term.split("~")]
        if len(parts) == 1:
            tests.append(lambda x, y, net=parts[0]: bool(net.fullmatch(x) or net.fullmatch(y)))
        elif len(parts) == 2:
            tests.append(lambda x, y, a=parts[0], b=parts[1]:
                         bool(a.fullmatch(x) and b.fullmatch(y) or a.fullmatch(y) and b.fullmatch(x)))
        else:
            raise Failure(f"term {term!r} is neither a net nor a pair")
    return lambda x, y: any(test(x, y) for test in tests)


def without(netlist, group):
    """The netlist without the group's Cw capacitors, and their sum in farads."""
    test = removes(group)
    kept, removed = [], 0.0
    for line in netlist.splitlines(keepends=True):
        if line.startswith("Cw"):
            match = CAPACITOR.match(line.strip())
            try:
                value = float(match[3])
            except (TypeError, ValueError):
                raise Failure(f"cannot read the capacitor {line.strip()!r}") from None
            if test(match[1], match[2]):
                removed += value
                continue
        kept.append(line)
    return "".join(kept), removed


def with_differences(deck):
    if deck.count("\n.endc\n") != 1:
        raise Failure("the deck has not one .endc line")
    lines = ["let difference = v(xdut.da) - v(xdut.db)"]
    lines += [f"meas tran difference_{time}ns find difference at={time}n" for time in TIMES_NS]
    return deck.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


def once(pattern, log, name, where):
    found = [value for key, value in pattern.findall(log) if key == name]
    if len(found) != 1:
        raise Failure(f"{where}: {name} printed {len(found)} times")
    return float(found[0])


def rerun(source, folder, group, names, spice):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    netlist, removed = without((source / "cells.spice").read_text(), group)
    (folder / "cells.spice").write_text(netlist)
    (folder / "run.sp").write_text(with_differences((source / "run.sp").read_text()))
    log = run_batch(folder, "run.sp", spice)
    figures = [once(PRINTED, log, name, folder / "run.log") for name in names]
    differences = [once(MEASURED, log, f"difference_{time}ns", folder / "run.log") for time in TIMES_NS]
    return removed, figures, differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/recovery/generate.py")
    parser.add_argument("corner")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            print(f"recovery: error: {tool} is not on PATH", file=sys.stderr)
            return 1
    root = Path(arguments.root).resolve()
    corner = arguments.corner

    try:
        # extracted run
        command = ["signoff", "sim", CONFIG, "recovery", "--corner", corner, "--at", f"vdd={SUPPLY}"]
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise Failure(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
        out = root / "build" / "signoff" / "comparator.sim.recovery"
        source = out / "spec" / "recovery" / f"{corner}_vdd_{SUPPLY}"
        log = (source / "run.log").read_text(errors="replace")
        if TROUBLE.search(log):
            raise Failure(f"{source / 'run.log'}: ngspice reported an error")
        names = list(dict.fromkeys(name for name, _ in PRINTED.findall(log)))
        if not names:
            raise Failure(f"{source / 'run.log'}: the deck printed no figure")

        # one rerun a group
        rows = []
        for index, group in enumerate(GROUPS):
            folder = root / "build" / "recovery" / corner / f"group_{index}"
            removed, figures, differences = rerun(source, folder, group, names, out / "spice")
            label = group or "none"
            print(f"recovery {label}: {removed * 1e15:.3f} fF, " + ", ".join(
                f"{name}={value:.5g}" for name, value in zip(names, figures)) + ", " + ", ".join(
                f"{time} ns {value * 1e3:.4g} mV" for time, value in zip(TIMES_NS, differences)))
            rows.append([label, f"{removed * 1e15:.3f}", *(f"{value:.5g}" for value in figures),
                         *(f"{value * 1e3:.4g}" for value in differences)])
    except (Failure, SimulationError, OSError) as error:
        print(f"recovery: error: {error}", file=sys.stderr)
        return 1

    output = Path(arguments.out)
    with open(output, "w", newline="") as stream:
        stream.write(f"# generated by studies/recovery/generate.py at {corner}; must not be edited\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["group", "removed_ff", *names, *(f"difference_{time}ns_mv" for time in TIMES_NS)])
        writer.writerows(rows)
    print(f"wrote {output}, a generated file")
    return 0


if __name__ == "__main__":
    sys.exit(main())
