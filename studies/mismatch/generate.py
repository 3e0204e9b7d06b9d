import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

# Run as a plain script, so reach the package's kit module by its path.
sys.path.insert(0, str(ROOT / "src"))
from lovprim.tech import sky130

OUTPUT = HERE / "coefficients.toml"

SWITCHES = (
    ".param MC_MM_SWITCH=1",
    ".param MC_PR_SWITCH=0",
    ".param corner_factor=1",
    ".param process_mc_factor=1",
    ".param mismatch_factor=1",
)
MODEL_FILES = sky130.model_files("tt")
KIT = sky130.COMBINED
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set numdgt=10")

SAMPLES = 400
TEMPERATURE = 27
SUPPLY = 3.3
DRAIN = 1.65
BETA_CURRENT_RATIO = 10
FREQUENCY = 1e6

# Hold each drain at 1.65 V by driving its gate from the drain error; a gain of 1e4
# leaves the drain within 0.3 mV of 1.65 V.
LOOP_GAIN = 1e4
GATE_START = 1.0

VALUE = re.compile(r"^(\S+) = (\S+)$")
TROUBLE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|undefined parameter|too (few|many) parameters|could not find|not found",
    re.IGNORECASE | re.MULTILINE,
)


class Failure(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    key: str
    model: str
    polarity: int
    seed: int

    @property
    def parameter(self):
        return f"sw_mm_vth0_{self.model}"


@dataclass(frozen=True)
class Size:
    w: float
    l: float
    current: float


TRANSISTORS = (
    Transistor("nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5", 1, 1),
    Transistor("pfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", -1, 2),
)
TRANSISTOR_SIZES = (Size(8.0, 1.0, 10e-6), Size(2.0, 0.5, 5e-6))

CAPACITOR_KEY = "cap_mim_m3_1"
CAPACITOR_MODEL = "sky130_fd_pr__cap_mim_m3_1"
CAPACITOR_SEED = 3
CAPACITOR_SIZES = (Size(4.0, 4.0, 0.0), Size(8.0, 8.0, 0.0))


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    folder = Path(root) / KIT
    missing = [name for name in MODEL_FILES if not (folder / name).is_file()]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise Failure(f"no model file {missing[0]}{more} under $PDK_ROOT/{KIT}")
    return folder


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise Failure(f"the kit's models define no subcircuit {name}")
    return "\n".join(line for line in match[0].splitlines() if not line.lstrip().startswith("*"))


def kit_terms(kit):
    global_text = (kit / "continuous/models_global.spice").read_text()
    constants = {name: float(value) for name, value in
                 re.findall(r"^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)\s", global_text, re.MULTILINE)}

    # check the mismatch terms
    fet_text = (kit / "continuous/models_fet.spice").read_text()
    for device in TRANSISTORS:
        body = subcircuit(fet_text, device.model)
        term = f"{device.parameter}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
        if body.count("AGAUSS") != 1 or term not in body:
            raise Failure(f"the mismatch of {device.model} is no longer the one term {term}")
        if device.parameter not in constants:
            raise Failure(f"models_global.spice sets no {device.parameter}")

    body = subcircuit((kit / "continuous/models_capacitors.spice").read_text(), CAPACITOR_MODEL)
    term = "AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult)"
    if body.count("AGAUSS") != 1 or term not in body or "wc = {w+sw_cap_mim_dw*1e6}" not in body:
        raise Failure(f"the mismatch of {CAPACITOR_MODEL} is no longer the one term {term}")
    if "sw_mm_cmim" not in constants:
        raise Failure("models_global.spice sets no sw_mm_cmim")

    capacitor_text = (kit / "continuous/parameters_cap_nom.spice").read_text()
    pattern = r"^\.param\s+(sw_cap_mim_\w+)\s*=\s*\{([-+0-9.eE]+)\+corner_factor"
    nominal = dict(re.findall(pattern, capacitor_text, re.MULTILINE))
    if set(nominal) < {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise Failure("parameters_cap_nom.spice sets no sw_cap_mim_ca or sw_cap_mim_dw")
    constants["sw_cap_mim_ca"] = float(nominal["sw_cap_mim_ca"])
    constants["sw_cap_mim_dw"] = float(nominal["sw_cap_mim_dw"])
    return constants


def header(kit, title, seed):
    lines = [f"* {title}", *SWITCHES]
    lines += [f'.include "{kit / name}"' for name in MODEL_FILES]
    lines += [f".temp {TEMPERATURE}", f".option seed={seed}"]
    return lines


def prints(names):
    names = list(names)
    return [f"print {' '.join(names[start:start + 40])}" for start in range(0, len(names), 40)]


def gate(device, index, sample):
    return f"v(g{index}_{sample})"


def transconductance(device, index, sample):
    return f"@m.x{index}_{sample}.m{device.model}[gm]".lower()


def shift(device, index, sample):
    return f"@m.x{index}_{sample}.m{device.model}[delvto]".lower()


def transistor_deck(kit, device):
    lines = header(kit, f"{device.model} mismatch samples", device.seed)
    lines += [f"vsupply supply 0 {SUPPLY}", f"vmiddle middle 0 {DRAIN}", "vscale scale 0 1"]

    # Start every loop near its answer: from zero the pfet loops settle on a false
    # solution with the gate hundreds of volts high.
    start = GATE_START if device.polarity > 0 else SUPPLY - GATE_START

    # one loop per sample
    for index, size in enumerate(TRANSISTOR_SIZES):
        for sample in range(SAMPLES):
            tag = f"{index}_{sample}"
            dimensions = f"w={size.w} l={size.l}"
            if device.polarity > 0:
                lines += [f"x{tag} d{tag} g{tag} 0 0 {device.model} {dimensions}",
                          f"g{tag} 0 d{tag} scale 0 {size.current}"]
            else:
                lines += [f"x{tag} d{tag} g{tag} supply supply {device.model} {dimensions}",
                          f"g{tag} d{tag} 0 scale 0 {size.current}"]
            lines.append(f"e{tag} g{tag} 0 d{tag} middle {LOOP_GAIN}")
            lines.append(f".nodeset v(d{tag})={DRAIN} v(g{tag})={start}")

    names = [name(device, index, sample) for name in (gate, transconductance, shift)
             for index in range(len(TRANSISTOR_SIZES)) for sample in range(SAMPLES)]
    lines += [".control", "op", *prints(names)]
    lines += [f"alter vscale dc={BETA_CURRENT_RATIO}", "op", *prints(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def current(index, sample):
    return f"imag(i(v{index}_{sample}))"


def capacitor_deck(kit):
    lines = header(kit, f"{CAPACITOR_MODEL} mismatch samples", CAPACITOR_SEED)
    lines.append("vdrive bottom 0 dc 0 ac 1")
    for index, size in enumerate(CAPACITOR_SIZES):
        for sample in range(SAMPLES):
            tag = f"{index}_{sample}"
            lines += [f"x{tag} t{tag} bottom {CAPACITOR_MODEL} w={size.w} l={size.l}",
                      f"v{tag} t{tag} 0 0"]

    names = [current(index, sample)
             for index in range(len(CAPACITOR_SIZES)) for sample in range(SAMPLES)]
    lines += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}", *prints(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def simulate(work, name, deck, names, repeats):
    program = shutil.which("ngspice")
    if program is None:
        raise Failure("ngspice is not on PATH")
    path = work / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(work))

    # one ngspice at a time
    start = time.perf_counter()
    run = subprocess.run([program, "-b", path.name], cwd=work, env=environment,
                         capture_output=True, text=True)
    seconds = time.perf_counter() - start
    log = run.stdout + run.stderr
    (work / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise Failure(f"ngspice exited with {run.returncode} on {path}; see {name}.log")
    trouble = TROUBLE.search(log)
    if trouble:
        line = log[trouble.start():].splitlines()[0].strip()
        raise Failure(f"ngspice reported '{line}' on {path}; see {name}.log")

    # parse the printed values
    wanted = set(names)
    values = {name: [] for name in names}
    for line in run.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match and match[1] in wanted:
            try:
                value = float(match[2])
            except ValueError:
                raise Failure(f"cannot read {match[1]} = {match[2]!r} in {name}.log") from None
            if not math.isfinite(value):
                raise Failure(f"{match[1]} is {match[2]} in {name}.log")
            values[match[1]].append(value)
    short = [name for name, found in values.items() if len(found) != repeats]
    if short:
        raise Failure(f"{len(short)} values, {short[0]} first, are not printed {repeats} times "
                      f"in {name}.log")
    return values, seconds


def sigma_error(sigma):
    return sigma / math.sqrt(2 * (SAMPLES - 1))


def pooled(deviations):
    squares = sum(value * value for group in deviations for value in group)
    freedom = sum(len(group) - 1 for group in deviations)
    return math.sqrt(squares / freedom), freedom


def centred(values):
    mean = statistics.fmean(values)
    return [value - mean for value in values]


def transistor_results(device, values, constants):
    kit_avt = math.sqrt(2) * constants[device.parameter] * 1e3
    sizes = []
    gate_deviations = []
    draw_deviations = []
    beta_deviations = []
    for index, size in enumerate(TRANSISTOR_SIZES):
        area = math.sqrt(size.w * size.l)
        gates = [values[gate(device, index, sample)] for sample in range(SAMPLES)]
        gains = [values[transconductance(device, index, sample)] for sample in range(SAMPLES)]
        low = [(pair[0] if device.polarity > 0 else SUPPLY - pair[0]) for pair in gates]
        high = [(pair[1] if device.polarity > 0 else SUPPLY - pair[1]) for pair in gates]
        threshold = [device.polarity * values[shift(device, index, sample)][0]
                     for sample in range(SAMPLES)]
        outside = any(not 0 < value < SUPPLY for value in low + high)
        if outside or any(value <= 0 for pair in gains for value in pair):
            raise Failure(f"{device.model} w={size.w} l={size.l}: a sample settled outside the "
                          "supply or with no transconductance")

        # current factor from two bias points
        # Each sample's gate voltage moves by dVt - (I/gm) dbeta/beta at each current, so the
        # change between the two currents, less its mean, leaves dbeta/beta over the change of I/gm.
        id_over_gm_low = statistics.fmean(size.current / pair[0] for pair in gains)
        high_current = size.current * BETA_CURRENT_RATIO
        id_over_gm_high = statistics.fmean(high_current / pair[1] for pair in gains)
        steps = centred([up - down for up, down in zip(high, low)])
        beta = [-step / (id_over_gm_high - id_over_gm_low) for step in steps]

        gate_deviations.append([value * area for value in centred(low)])
        draw_deviations.append([value * area for value in centred(threshold)])
        beta_deviations.append([value * area for value in beta])
        vgs_sigma = statistics.stdev(low)
        avt = math.sqrt(2) * vgs_sigma * area * 1e3
        abeta = math.sqrt(2) * statistics.stdev(beta) * area * 1e2
        sizes.append({
            "w_um": size.w,
            "l_um": size.l,
            "drain_current_ua": size.current * 1e6,
            "beta_drain_current_ua": high_current * 1e6,
            "vds_v": DRAIN * device.polarity,
            "vgs_mean_v": statistics.fmean(low) * device.polarity,
            "gm_over_id_per_v": 1 / id_over_gm_low,
            "vgs_sigma_mv": vgs_sigma * 1e3,
            "threshold_shift_sigma_mv": statistics.stdev(threshold) * 1e3,
            "kit_threshold_shift_sigma_mv": constants[device.parameter] / area * 1e3,
            "vgs_per_threshold_shift": statistics.linear_regression(threshold, low).slope,
            "avt": {"value": avt, "unit": "mV um", "standard_error": sigma_error(avt),
                    "kit": kit_avt},
            "abeta": {"value": abeta, "unit": "% um", "standard_error": sigma_error(abeta),
                      "kit": 0.0},
            "beta_threshold_correlation": statistics.correlation(beta, threshold),
        })

    # pooled over both sizes
    avt, freedom = pooled(gate_deviations)
    avt *= math.sqrt(2) * 1e3
    draw, _ = pooled(draw_deviations)
    draw *= math.sqrt(2) * 1e3
    abeta, _ = pooled(beta_deviations)
    abeta *= math.sqrt(2) * 1e2
    first, second = (size["avt"] for size in sizes)
    return {
        "device": device.model,
        "seed": device.seed,
        "samples": SAMPLES,
        "kit_parameter": device.parameter,
        "kit_parameter_value": constants[device.parameter],
        "kit_parameter_unit": "V um",
        "avt": {
            "value": avt,
            "unit": "mV um",
            "standard_error": avt / math.sqrt(2 * freedom),
            "kit": kit_avt,
            "kit_draw": draw,
            "sizes_differ_by_standard_errors": (first["value"] - second["value"])
            / math.hypot(first["standard_error"], second["standard_error"]),
        },
        "abeta": {
            "value": abeta,
            "unit": "% um",
            "standard_error": abeta / math.sqrt(2 * freedom),
            "kit": 0.0,
            "threshold_correlation": statistics.correlation(
                [value for group in beta_deviations for value in group],
                [value for group in draw_deviations for value in group]),
        },
        "sizes": sizes,
    }


def capacitor_results(values, constants):
    widening = constants["sw_cap_mim_dw"] * 1e6
    sizes = []
    drawn_deviations = []
    kit_area_deviations = []
    for index, size in enumerate(CAPACITOR_SIZES):
        capacitances = [values[current(index, sample)][0] / (2 * math.pi * FREQUENCY)
                        for sample in range(SAMPLES)]
        if any(value <= 0 for value in capacitances):
            raise Failure(f"{CAPACITOR_MODEL} w={size.w} l={size.l}: a sample has no positive "
                          "capacitance")
        mean = statistics.fmean(capacitances)
        relative = [value / mean - 1 for value in capacitances]
        drawn = math.sqrt(size.w * size.l)
        effective = math.sqrt((size.w + widening) * (size.l + widening))
        drawn_deviations.append([value * drawn for value in relative])
        kit_area_deviations.append([value * effective for value in relative])
        sigma = statistics.stdev(relative)
        ac = math.sqrt(2) * sigma * drawn * 1e2
        sizes.append({
            "w_um": size.w,
            "l_um": size.l,
            "capacitance_mean_ff": mean * 1e15,
            "capacitance_kit_ff": constants["sw_cap_mim_ca"] * effective**2 * 1e15,
            "capacitance_sigma_pct": sigma * 1e2,
            "ac": {
                "value": ac,
                "unit": "% um",
                "standard_error": sigma_error(ac),
                "kit": math.sqrt(2) * constants["sw_mm_cmim"] * 1e2 * drawn / effective,
            },
        })

    # pooled over both sizes
    kit_ac = math.sqrt(2) * constants["sw_mm_cmim"] * 1e2
    ac, freedom = pooled(drawn_deviations)
    ac *= math.sqrt(2) * 1e2
    ac_kit_area, _ = pooled(kit_area_deviations)
    ac_kit_area *= math.sqrt(2) * 1e2
    first, second = (size["ac"] for size in sizes)
    return {
        "device": CAPACITOR_MODEL,
        "seed": CAPACITOR_SEED,
        "samples": SAMPLES,
        "frequency_hz": FREQUENCY,
        "kit_parameter": "sw_mm_cmim",
        "kit_parameter_value": constants["sw_mm_cmim"],
        "kit_parameter_unit": "um",
        "kit_widening_um": widening,
        "ac": {
            "value": ac,
            "unit": "% um",
            "standard_error": ac / math.sqrt(2 * freedom),
            "kit": math.sqrt(statistics.fmean(size["ac"]["kit"] ** 2 for size in sizes)),
            "sizes_differ_by_standard_errors": (first["value"] - second["value"])
            / math.hypot(first["standard_error"], second["standard_error"]),
        },
        "ac_kit_area": {
            "value": ac_kit_area,
            "unit": "% um",
            "standard_error": ac_kit_area / math.sqrt(2 * freedom),
            "kit": kit_ac,
        },
        "sizes": sizes,
    }


def number(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise Failure(f"cannot write {value} to {OUTPUT.name}")
    return repr(float(f"{value:.5g}"))


def inline(table):
    return "{" + ", ".join(f"{key} = {number(value)}" for key, value in table.items()) + "}"


def render(results):
    lines = [
        "# Generated by studies/mismatch/generate.py from the kit's tt models with mismatch on.",
        "# Do not edit this file: run python3 studies/mismatch/generate.py to write it again.",
        "",
        'corner = "tt"',
        f"temperature_c = {TEMPERATURE}",
    ]
    for key, result in results.items():
        lines += ["", f"[{key}]"]
        tables = []
        for name, value in result.items():
            if isinstance(value, dict):
                tables.append((name, value))
            elif name != "sizes":
                lines.append(f"{name} = {number(value)}")
        for name, table in tables:
            lines += ["", f"[{key}.{name}]"]
            lines += [f"{field} = {number(value)}" for field, value in table.items()]
        for size in result["sizes"]:
            lines += ["", f"[[{key}.sizes]]"]
            lines += [f"{field} = {inline(value) if isinstance(value, dict) else number(value)}"
                      for field, value in size.items()]
    return "\n".join(lines) + "\n"


def generate(work):
    kit = kit_folder()
    constants = kit_terms(kit)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    results = {}
    for device in TRANSISTORS:
        deck, names = transistor_deck(kit, device)
        values, seconds = simulate(work, device.key, deck, names, 2)
        results[device.key] = transistor_results(device, values, constants)
        print(f"{device.key}: {SAMPLES} samples at {len(TRANSISTOR_SIZES)} sizes "
              f"in {seconds:.1f} s")

    deck, names = capacitor_deck(kit)
    values, seconds = simulate(work, CAPACITOR_KEY, deck, names, 1)
    results[CAPACITOR_KEY] = capacitor_results(values, constants)
    print(f"{CAPACITOR_KEY}: {SAMPLES} samples at {len(CAPACITOR_SIZES)} sizes "
          f"in {seconds:.1f} s")

    text = render(results)
    tomllib.loads(text)
    partial = OUTPUT.with_name(OUTPUT.name + ".partial")
    partial.write_text(text)
    os.replace(partial, OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch coefficients from the kit's models")
    parser.add_argument("work", nargs="?", default=ROOT / "build" / "mismatch", type=Path,
                        help="folder for the decks and logs (default build/mismatch)")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.work.resolve())
    except (Failure, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
