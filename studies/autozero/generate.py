import argparse
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
OUTPUT = HERE / "offset.csv"

# Run as a plain script, so reach the package by its path.
sys.path.insert(0, str(ROOT / "src"))
from lovprim.ngspice import TROUBLE

CORNER = "ss_hot"
SAMPLES = 8
WIDTHS_NS = (83.33, 30, 20, 15, 12, 10, 8)
OFFSET = re.compile(r"^offset_mv = (\S+)$", re.MULTILINE)


class Failure(Exception):
    pass


def run(width, work):
    """Offsets of the fixed samples at one auto-zero width, None where no value came."""
    out = work / f"autozero_{width:g}n"
    command = ["signoff", "sim", "signoff/comparator.toml", "offset", "--schematic",
               "--corner", CORNER, "--samples", str(SAMPLES), "--at", f"autozero={width:g}n",
               "--out", str(out)]
    # signoff sim exits with 1 where a row is missed, as it is at short widths.
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode not in (0, 1) or "Not a sign-off." not in done.stdout:
        raise Failure(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    offsets = []
    for sample in range(1, SAMPLES + 1):
        logs = list((out / "spec" / "offset").glob(f"{CORNER}*_sample_{sample}/run.log"))
        if len(logs) != 1:
            raise Failure(f"no single run log of sample {sample} at {width:g} ns under {out}")
        log = logs[0].read_text()
        if TROUBLE.search(log):
            raise Failure(f"{logs[0]}: ngspice reported an error")
        found = OFFSET.findall(log)
        if len(found) > 1:
            raise Failure(f"{logs[0]}: offset_mv printed {len(found)} times")
        offsets.append(float(found[0]) if found else None)
    return offsets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/autozero/generate.py")
    parser.add_argument("work", nargs="?", default=str(ROOT / "build" / "autozero"))
    arguments = parser.parse_args(argv)
    if shutil.which("signoff") is None:
        print("autozero: error: signoff is not on PATH", file=sys.stderr)
        return 1
    work = Path(arguments.work).resolve()
    rows = ["width_ns,samples,found,mean_mv,sigma_mv,least_mv,greatest_mv"]
    try:
        for width in WIDTHS_NS:
            offsets = run(width, work)
            found = [value for value in offsets if value is not None]
            print(f"autozero {width:g} ns: " + ", ".join(
                "beyond the window" if value is None else f"{value:.3f}" for value in offsets))

            # The statistics take only the samples whose search ended inside its window.
            if len(found) < 2:
                rows.append(f"{width:g},{SAMPLES},{len(found)},,,,")
                continue
            rows.append(f"{width:g},{SAMPLES},{len(found)},{statistics.mean(found):.4f},"
                        f"{statistics.stdev(found):.4f},{min(found):.4f},{max(found):.4f}")
    except Failure as error:
        print(f"autozero: error: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text("\n".join(rows) + "\n")
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
