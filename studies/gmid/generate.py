import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

# Run as a plain script, so reach the package's kit module by its path.
sys.path.insert(0, str(ROOT / "src"))
from lovprim.tech import sky130

BOLTZMANN = 1.380649e-23
SUPPLY = 3.3
VDS = 1.65
WIDTH = 10
LENGTHS = {"0p5": 0.5, "1": 1, "2": 2, "4": 4}
SWEEP = [(300 + 25 * step) / 1000 for step in range(121)]
NOISE_EVERY = 4
FREQUENCIES = (1e3, 1e4)
WHITE_TOLERANCE = 0.02
QUANTITIES = ("gm", "gds", "cgg", "vth", "vdsat")

CORNERS = sky130.MODEL_CORNERS

SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
            "mismatch_factor=1")

NETLISTS = {
    "nfet": ["vgs g 0 dc 0.3 ac 1", f"vds drain 0 {VDS}", "vsense drain d 0",
             "x1 d g 0 0 {model} w={w} l={l}"],
    "pfet": [f"vsupply supply 0 {SUPPLY}", "vgs supply g dc 0.3 ac 1", f"vds supply drain {VDS}",
             "vsense drain d 0", "x1 d g supply supply {model} w={w} l={l}"],
}
BIAS = {"nfet": "source and body at 0 V",
        "pfet": f"source and body at {SUPPLY:g} V, voltages mirrored"}

COLUMNS = ["vgs", "vov", "id_per_um", "gm_id", "gm_per_um", "gds_per_um", "cgg_per_um", "vth",
           "vdsat", "gamma", "saturated"]
TROUBLE = re.compile(r"error|abort|not available|\bnan\b|singular|too small", re.IGNORECASE)


def fail(message):
    sys.exit(f"generate.py: {message}")


def model_files(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    folder = Path(root) / sky130.COMBINED
    names = sky130.model_files(corner)
    missing = [name for name in names if not (folder / name).is_file()]
    if missing:
        fail(f"no {', '.join(missing)} under {folder}")
    return [folder / name for name in names]


def deck(device, length, corner, files):
    model = f"sky130_fd_pr__{device}_g5v0d10v5"
    inner = f"m.x1.m{model}"

    # models and circuit
    lines = [f"gm/id sweep of {model}, l {length:g} um, {corner}"]
    lines += [f".param {switch}" for switch in SWITCHES]
    lines += [f'.include "{path}"' for path in files]
    lines += [f".temp {CORNERS[corner][3]}", ""]
    lines += [line.format(model=model, w=WIDTH, l=length) for line in NETLISTS[device]]
    lines += ["hsense out 0 vsense 1", ""]

    # Print noise in A^2/Hz with sqrnoise, so that a negative thermal noise stays negative
    # rather than turning into nan.
    lines += [".control", "set sqrnoise", "set numdgt=10", "set width=400", "set nobreak"]

    # Subtract the model's flicker term rather than look for a frequency without it: at l 0.5
    # the flicker corner nears 1 GHz, where the drain, source and body resistances already add
    # noise through the junction capacitances. Read the noise before the sweep, whose save list
    # would also drop the noise vectors.
    for number, vgs in enumerate(SWEEP[::NOISE_EVERY]):
        lines += [f"alter vgs dc = {vgs:g}",
                  f"noise v(out) vgs dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g} 1",
                  f"setplot noise{2 * number + 1}",
                  f"let sid = onoise_spectrum - onoise.{inner}.1overf",
                  "print sid[0] sid[1]"]

    # dc sweep
    lines.append("save vsense#branch " + " ".join(f"@{inner}[{name}]" for name in QUANTITIES))
    lines.append(f"dc vgs {SWEEP[0]:g} {SWEEP[-1]:g} {SWEEP[1] - SWEEP[0]:g}")
    lines.append("let id = vsense#branch")
    lines += [f"let {name} = @{inner}[{name}]" for name in QUANTITIES]
    lines += ["print id " + " ".join(QUANTITIES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(path, folder):
    program = shutil.which("ngspice")
    if program is None:
        fail("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    run = subprocess.run([program, "-b", path.name], cwd=folder, env=environment,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{path.stem}.log").write_text(log)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode} on {path}, see {path.with_suffix('.log')}")
    trouble = TROUBLE.search(log)
    if trouble:
        fail(f"ngspice printed {trouble[0]!r} on {path}, see {path.with_suffix('.log')}")
    # Check that the start-up file was read: the kit's models need ngspice's hsa mode, which
    # only that file can set.
    if "Compatibility modes selected: hs a" not in log:
        fail(f"ngspice did not read {folder / '.spiceinit'}")
    return run.stdout


def parse(output, path):
    # sweep table
    lines = output.splitlines()
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == ["Index", "v-sweep"]]
    if len(starts) != 1:
        fail(f"{path} printed {len(starts)} sweep tables, not one")
    names = lines[starts[0]].split()[1:]
    if names != ["v-sweep", "id", *QUANTITIES]:
        fail(f"{path} printed the columns {' '.join(names)}")
    rows = []
    try:
        for line in lines[starts[0] + 2:]:
            words = line.split()
            if not words or not words[0].isdigit():
                break
            rows.append(dict(zip(names, map(float, words[1:]), strict=True)))
        noise = [float(value) for value in re.findall(r"^sid\[[01]\] = (.*)$", output, re.M)]
    except ValueError as error:
        fail(f"cannot read the printed values of {path}: {error}")
    grid = [abs(row["v-sweep"] - vgs) < 1e-9 for row, vgs in zip(rows, SWEEP)]
    if len(rows) != len(SWEEP) or not all(grid):
        fail(f"{path} printed {len(rows)} sweep points, not the {len(SWEEP)} of the grid")
    if any(row["id"] == 0 or row["gm"] == 0 for row in rows):
        fail(f"{path} printed a zero drain current or gm")
    points = len(SWEEP[::NOISE_EVERY])
    if len(noise) != 2 * points:
        fail(f"{path} printed {len(noise)} noise values, not {2 * points}")
    return rows, [noise[i:i + 2] for i in range(0, len(noise), 2)]


def table(rows, noise, temperature):
    kelvin = temperature + 273.15
    lines = []
    for index, row in enumerate(rows):
        vgs, gm = row["v-sweep"], abs(row["gm"])
        current, vth, vdsat = abs(row["id"]), abs(row["vth"]), abs(row["vdsat"])
        gamma = ""
        if index % NOISE_EVERY == 0:
            low, high = noise[index // NOISE_EVERY]
            sid = high if abs(high - low) > WHITE_TOLERANCE * abs(low) else low
            gamma = f"{sid / (4 * BOLTZMANN * kelvin * gm):.6g}"
        values = [vgs, vgs - vth, current / WIDTH, gm / current, gm / WIDTH,
                  row["gds"] / WIDTH, row["cgg"] / WIDTH, vth, vdsat]
        saturated = str(int(vdsat < VDS))
        lines.append(",".join([f"{value:.6g}" for value in values] + [gamma, saturated]))
    return lines


def heading(device, length, corner):
    fet, passive, _, temperature = CORNERS[corner]
    return [
        "# generated by studies/gmid/generate.py from the kit's models; must not be edited",
        f"# device sky130_fd_pr__{device}_g5v0d10v5",
        f"# l {length:g} um, w {WIDTH} um",
        f"# corner {corner}: fet {fet}, res and cap {passive}",
        f"# temperature {temperature} C",
        f"# |vds| {VDS} V, {BIAS[device]}",
        f"# gamma only every 100 mV of vgs, empty between; Sid is the output noise of a gain-1 "
        f"CCVS on the drain current less the model's flicker term, at {FREQUENCIES[0]:g} Hz, "
        f"or at {FREQUENCIES[1]:g} Hz where the two differ by more than 2 %",
        ",".join(COLUMNS),
    ]


def main():
    parser = argparse.ArgumentParser(description="Write the gm/Id tables of the thick-oxide fets.")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "gmid",
                        help="folder for the decks and logs (default build/gmid)")
    work = parser.parse_args().work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # model files of every corner
    files = {corner: model_files(corner) for corner in CORNERS}
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    # run every deck before writing any table
    tables = {}
    for device in NETLISTS:
        for name, length in LENGTHS.items():
            for corner in CORNERS:
                stem = f"{device}_l{name}_{corner}"
                path = work / f"{stem}.sp"
                path.write_text(deck(device, length, corner, files[corner]))
                rows, noise = parse(simulate(path, work), path)
                temperature = CORNERS[corner][3]
                tables[stem] = heading(device, length, corner) + table(rows, noise, temperature)

    # tables
    for stem, lines in tables.items():
        (HERE / f"{stem}.csv").write_text("\n".join(lines) + "\n")
    print(f"wrote {len(tables)} tables to {HERE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
