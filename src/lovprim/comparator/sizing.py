import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lovprim.comparator.schematic import Comparator
from lovprim.names import number_name
from lovprim.tech import sky130

BOLTZMANN = 1.380649e-23


def latch_noise_squared(load, vdd, veff, gamma, kelvin):
    """Input-referred noise power of a dynamic latch with load C_L per output node.

    The formula of Technology Trend of ADCs, section "Analysis of comparator
    noise": 4 kT Veff^2 / (C_L Vdd^2) (gamma Vdd / Veff + 1).
    """
    return 4 * BOLTZMANN * kelvin * veff ** 2 / (load * vdd ** 2) * (gamma * vdd / veff + 1)


def least_latch_load(bits, vdd, veff, gamma, kelvin, full_scale=None):
    """The load that keeps the latch noise power under 0.1 LSB^2 of full_scale.

    With full_scale equal to vdd this is the survey's C_L of section "Expected
    FoMs for comparators", 40 kT Veff^2 2^2N / Vdd^4 (gamma Vdd / Veff + 1).
    """
    full_scale = vdd if full_scale is None else full_scale
    for name, value in (("bits", bits), ("vdd", vdd), ("veff", veff), ("gamma", gamma),
                        ("kelvin", kelvin), ("full_scale", full_scale)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise ValueError(f"{name} must be a number above zero, not {value!r}")
    allowed = 0.1 * (full_scale / 2 ** bits) ** 2
    return latch_noise_squared(1.0, vdd, veff, gamma, kelvin) / allowed


def survey_column(veff, bits=(10, 12, 14)):
    """C_L of the survey's table at its Vdd of 1.0 V, gamma of 1 and 300 K, in fF."""
    return [least_latch_load(count, 1.0, veff, 1.0, 300.0) * 1e15 for count in bits]


def survey_rounding(value):
    """Round as the survey's table does, to two significant figures."""
    digits = 1 - math.floor(math.log10(abs(value)))
    return round(value, digits)


class SizingError(Exception):
    """A budget cannot be met, or a table the sizing reads is missing or garbled."""


COLUMNS = ("vgs", "vov", "id_per_um", "gm_id", "gm_per_um", "gds_per_um", "cgg_per_um",
           "vth", "vdsat", "gamma", "saturated")


class Table:
    """One gm/Id table, its columns interpolated against the current density."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise SizingError(f"{self.path}: cannot read the table: {error.strerror}") from None
        lines = [line for line in text.splitlines() if line and not line.startswith("#")]
        if not lines or tuple(lines[0].split(",")) != COLUMNS:
            raise SizingError(f"{self.path}: the table does not start with the columns "
                              f"{', '.join(COLUMNS)}")
        self.rows = []
        for number, line in enumerate(lines[1:], 2):
            fields = line.split(",")
            if len(fields) != len(COLUMNS):
                raise SizingError(f"{self.path}: data line {number} has {len(fields)} fields")
            try:
                row = {name: float(value) if value else None
                       for name, value in zip(COLUMNS, fields)}
            except ValueError:
                raise SizingError(f"{self.path}: data line {number} holds a value that is "
                                  "not a number") from None
            if any(value is not None and not math.isfinite(value) for value in row.values()):
                raise SizingError(f"{self.path}: data line {number} holds a value that is "
                                  "not finite")
            if any(row[name] is None for name in COLUMNS if name != "gamma"):
                raise SizingError(f"{self.path}: data line {number} lacks a value")
            self.rows.append(row)
        densities = [row["id_per_um"] for row in self.rows]
        if len(densities) < 2 or any(b <= a for a, b in zip(densities, densities[1:])):
            raise SizingError(f"{self.path}: the current density does not rise with vgs")

    def at(self, column, density):
        """column at the current density in A per um of width, interpolated in log density."""
        rows = [row for row in self.rows if row[column] is not None]
        if not rows[0]["id_per_um"] <= density <= rows[-1]["id_per_um"]:
            raise SizingError(f"{self.path}: {density:.3g} A/um lies outside the table's "
                              f"{column} from {rows[0]['id_per_um']:.3g} to "
                              f"{rows[-1]['id_per_um']:.3g} A/um")
        for low, high in zip(rows, rows[1:]):
            if low["id_per_um"] <= density <= high["id_per_um"]:
                share = (math.log(density / low["id_per_um"])
                         / math.log(high["id_per_um"] / low["id_per_um"]))
                return low[column] + share * (high[column] - low[column])


ROOT = Path(__file__).resolve().parents[3]
TABLES = ROOT / "studies" / "gmid"
COEFFICIENTS = ROOT / "studies" / "mismatch" / "coefficients.toml"

KELVIN = {corner: values[3] + 273.15 for corner, values in sky130.MODEL_CORNERS.items()}
VDD = 3.3
BITS = 10
FULL_SCALE = 3.0
RATE = 12e6
BIAS = 5e-6
TAIL = 4 * BIAS
SIDE = TAIL / 2
# thick-oxide toxe of 11.6 nm in the kit's models
OXIDE_FARAD_PER_UM2 = 3.9 * 8.854e-12 / 11.6e-9 * 1e-12
# cgdo plus cgdl of the thick-oxide nfet model, and the same again on the source
# side; the tables' cgg holds neither
OVERLAP_PER_UM = 0.32e-15
# the switched capacitance of the plan's first cut: latch, SR latch and drivers
SWITCHED = 210e-15
# Take the latch offset as twice its 32 um2 input pair's Pelgrom term, the rest
# standing for the regenerative pairs behind it. The plan's 3 mV is the same
# factor on the kit's single-device coefficient, without the pair's sqrt(2).
LATCH_FACTOR = 2.0
# The auto-zero loop leaves about 1.5 kT/C on each gate.
SAMPLED_FACTOR = 1.5
# Size noise and current to three quarters of their budgets, which are the
# specification's limits, and keep the rest for layout parasitics. The offset
# budget is the specification's 0.44 mV stretch row less a small margin.
MARGIN = 0.75


@dataclass(frozen=True)
class Budgets:
    offset_sigma_mv: float = 0.42
    offset_mean_mv: float = 0.5
    noise_mv: float = 0.6
    rate_hz: float = RATE
    current_ua: float = 60.0


def load_tables(folder=TABLES, lengths=(0.5, 1, 2, 4)):
    tables = {}
    for device in ("nfet", "pfet"):
        for length in lengths:
            for corner in KELVIN:
                name = f"{device}_l{number_name(length)}_{corner}.csv"
                tables[device, length, corner] = Table(Path(folder) / name)
    return tables


def load_coefficients(path=COEFFICIENTS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        return {"nfet": data["nfet_g5v0d10v5"]["avt"]["value"] * 1e-3,
                "pfet": data["pfet_g5v0d10v5"]["avt"]["value"] * 1e-3}
    except OSError as error:
        raise SizingError(f"{path}: cannot read the coefficients: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: the coefficients are garbled: {error}") from None


def vgs_at(table, vgs, column):
    """column at a gate voltage, interpolated linearly between the table's rows."""
    rows = table.rows
    if not rows[0]["vgs"] <= vgs <= rows[-1]["vgs"]:
        raise SizingError(f"{table.path}: vgs {vgs:.3f} V lies outside the table")
    for low, high in zip(rows, rows[1:]):
        if low["vgs"] <= vgs <= high["vgs"]:
            share = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
            return low[column] + share * (high[column] - low[column])


def analyse(comparator, corner, tables, avt):
    """Operating point, offset and noise terms of a description at one corner.

    Offsets and noise are sigmas in volts, at the preamplifier's gates and at the
    input, where the gates' share of the input is Cs / (Cs + Cp).
    """
    kelvin = KELVIN[corner]
    kt = BOLTZMANN * kelvin

    # preamplifier operating point
    pair = tables["nfet", comparator.pair_l, corner]
    load = tables["pfet", comparator.load_l, corner]
    pair_width = comparator.pair_w * comparator.pair_fingers
    fingers = comparator.sources().counts()
    source_width = fingers["out1"] * comparator.load_w
    reference_width = fingers["ref"] * comparator.load_w
    diode_width = comparator.diodes().fingers * comparator.load_w

    # The bias leg's drain sits at the pfet bias node, about 1 V above the nfet
    # reference's, and the diodes carry the small difference of the side current
    # and the sources, so that leg's excess current comes out several times
    # larger in the diodes.
    mirror = tables["nfet", comparator.tail_l, corner]
    unit = BIAS / (2 * comparator.tail_w)
    reference_drain = mirror.at("vgs", unit)
    leg = BIAS * (1 + mirror.at("gds_per_um", unit) / unit
                  * (VDD - load.at("vgs", BIAS / reference_width) - reference_drain))
    sourced = leg * fingers["out1"] / fingers["ref"]
    if sourced >= SIDE:
        raise SizingError(f"at {corner} the load sources carry {sourced * 1e6:.2f} uA, the "
                          f"whole side current of {SIDE * 1e6:.2f} uA, and leave the diodes off")
    density = sourced / source_width
    diode_density = (SIDE - sourced) / diode_width
    gm_pair = pair.at("gm_per_um", SIDE / pair_width) * pair_width
    gm_source = load.at("gm_per_um", density) * source_width
    gm_diode = load.at("gm_per_um", diode_density) * diode_width
    conductance = (gm_diode + load.at("gds_per_um", density) * source_width
                   + load.at("gds_per_um", diode_density) * diode_width
                   + pair.at("gds_per_um", SIDE / pair_width) * pair_width)
    gain = gm_pair / conductance
    output_level = VDD - load.at("vgs", diode_density)

    # gate node and sampling capacitors
    sampling = 4 * capacitor_unit(comparator.capacitor_side)
    parasitic = (pair.at("cgg_per_um", SIDE / pair_width) * pair_width
                 + (2 + gain) * OVERLAP_PER_UM * pair_width)
    share = sampling / (sampling + parasitic)

    # output node, loaded by the latch's input pair
    latch = tables["nfet", comparator.latch_l, corner]
    latch_width = comparator.latch_w * comparator.latch_fingers
    output_capacitance = (vgs_at(latch, output_level, "cgg_per_um") * latch_width
                          + load.at("cgg_per_um", diode_density) * diode_width
                          + OVERLAP_PER_UM * pair_width)
    time_constant = output_capacitance / conductance

    # offset
    pair_offset = avt["nfet"] / math.sqrt(pair_width * comparator.pair_l)
    load_offset = math.hypot(
        gm_source * avt["pfet"] / math.sqrt(source_width * comparator.load_l),
        gm_diode * avt["pfet"] / math.sqrt(diode_width * comparator.load_l)) / gm_pair
    preamplifier = math.hypot(pair_offset, load_offset)
    latch_offset = LATCH_FACTOR * avt["nfet"] / math.sqrt(latch_width * comparator.latch_l)
    switch_area = comparator.switch_w * comparator.switch_l
    injection = (avt[comparator.switch_device] * OXIDE_FARAD_PER_UM2 / 2
                 * math.sqrt(1.5 * switch_area)
                 / (sampling + parasitic))
    offset_terms = {"preamplifier": preamplifier / (1 + gain), "latch": latch_offset / gain,
                    "injection": injection}
    offset = math.sqrt(sum(term ** 2 for term in offset_terms.values()))

    # noise
    gamma_pair = pair.at("gamma", SIDE / pair_width)
    gamma_load = load.at("gamma", density)
    gamma_diode = load.at("gamma", diode_density)
    sampled = math.sqrt(2 * SAMPLED_FACTOR * kt / (sampling + parasitic))
    excess = ((gamma_pair * gm_pair + gamma_load * gm_source + gamma_diode * gm_diode)
              / (gamma_pair * gm_pair))
    comparison = math.sqrt(2 * kt * gamma_pair * excess / (gain * output_capacitance))
    latch_veff = vgs_at(latch, output_level, "vov")
    latch_gamma = latch.at("gamma", vgs_at(latch, output_level, "id_per_um"))
    latch_node = latch_capacitance(comparator, tables, corner)
    latch_noise = math.sqrt(latch_noise_squared(latch_node, VDD, latch_veff, latch_gamma,
                                                kelvin)) / gain
    noise_terms = {"sampled": sampled, "comparison": comparison, "latch": latch_noise}
    noise = math.sqrt(sum(term ** 2 for term in noise_terms.values()))

    return {
        "corner": corner, "gain": gain, "share": share, "sampling": sampling,
        "parasitic": parasitic, "output_level": output_level,
        "output_capacitance": output_capacitance, "time_constant": time_constant,
        "gm_pair": gm_pair, "conductance": conductance, "diode_share": 1 - sourced / SIDE,
        "offset_terms": offset_terms, "offset": offset, "offset_input": offset / share,
        "noise_terms": noise_terms, "noise": noise, "noise_input": noise / share,
        "latch_veff": latch_veff, "latch_gamma": latch_gamma, "latch_node": latch_node,
        "latch_load": least_latch_load(BITS, VDD, latch_veff, latch_gamma, kelvin,
                                       FULL_SCALE),
    }


def capacitor_unit(side):
    """One MIM unit of side by side um at tt, sw_cap_mim_ca (side + sw_cap_mim_dw)^2."""
    return 2e-15 * (side + 0.15) ** 2


def latch_capacitance(comparator, tables, corner):
    """A latch output node: the gates of the opposite regenerative pair and the SR latch."""
    short_n = tables["nfet", 0.5, corner]
    short_p = tables["pfet", 0.5, corner]
    on_n = short_n.rows[-1]["cgg_per_um"]
    on_p = short_p.rows[-1]["cgg_per_um"]
    logic = comparator.logic
    return (on_n * (comparator.cross_nfet_w + logic.nfet_w)
            + on_p * (comparator.cross_pfet_w + logic.pfet_w))


def current(comparator):
    """Average supply current: the bias input, the pfet bias leg, the tail and C V f."""
    return 2 * BIAS + TAIL + SWITCHED * VDD * RATE


PAIR_FINGERS = (2, 4, 6, 8)
CAPACITOR_SIDES = tuple(round(2 + 0.05 * step, 2) for step in range(161))


def size(budgets=Budgets(), tables=None, avt=None):
    """The least sampling capacitance, and then the smallest pair, that meet every budget.

    The offset budget is met at every corner, and the noise and current budgets
    with MARGIN of their value. Returns the description and its analysis at each
    corner.
    """
    tables = load_tables() if tables is None else tables
    avt = load_coefficients() if avt is None else avt
    average = current(Comparator()) * 1e6
    if average > MARGIN * budgets.current_ua:
        raise SizingError(f"the average current of {average:.1f} uA exceeds "
                          f"{MARGIN:g} of the {budgets.current_ua:g} uA budget")
    closest = None
    chosen = None
    for fingers in PAIR_FINGERS:
        for side in CAPACITOR_SIDES:
            if chosen is not None and side >= chosen[0].capacitor_side:
                break
            comparator = Comparator(pair_fingers=fingers, capacitor_side=side)
            results = [analyse(comparator, corner, tables, avt) for corner in KELVIN]
            noise = max(result["noise_input"] for result in results) * 1e3
            offset = max(result["offset_input"] for result in results) * 1e3
            if closest is None or (offset, noise) < closest[1:]:
                closest = (comparator, offset, noise)
            if noise <= MARGIN * budgets.noise_mv and offset <= budgets.offset_sigma_mv:
                chosen = (comparator, results)
                break
    if chosen is not None:
        return chosen
    _, offset, noise = closest
    raise SizingError(f"no pair of {max(PAIR_FINGERS)} fingers a side or fewer with sampling "
                      f"capacitors of up to {max(CAPACITOR_SIDES):g} um units meets "
                      f"the budgets of {budgets.offset_sigma_mv:g} mV offset and "
                      f"{MARGIN:g} of {budgets.noise_mv:g} mV noise; the closest reaches "
                      f"{offset:.3f} mV and {noise:.3f} mV")


def report(comparator, results, budgets=Budgets()):
    """The budget terms at each corner, referred to the input, as lines of text."""
    lines = [f"pair {comparator.pair_fingers} fingers a side of w {comparator.pair_w:g} "
             f"l {comparator.pair_l:g}, sampling capacitors 4 units of "
             f"{comparator.capacitor_side:g} um, {results[0]['sampling'] * 1e15:.1f} fF",
             f"average current {current(comparator) * 1e6:.1f} uA of "
             f"{budgets.current_ua:g} uA",
             "",
             "corner   gain  Cp/fF  share  tau/ns  pre/mV  latch/mV  inject/mV  offset/mV"
             "  sampled/mV  compare/mV  latch/mV  noise/mV"]
    for result in results:
        share = result["share"]
        offsets = result["offset_terms"]
        noises = result["noise_terms"]
        lines.append(
            f"{result['corner']:<8} {result['gain']:5.1f} {result['parasitic'] * 1e15:6.1f} "
            f"{share:6.3f} {result['time_constant'] * 1e9:7.2f} "
            f"{offsets['preamplifier'] / share * 1e3:7.3f} "
            f"{offsets['latch'] / share * 1e3:9.3f} {offsets['injection'] / share * 1e3:10.3f} "
            f"{result['offset_input'] * 1e3:10.3f} {noises['sampled'] / share * 1e3:11.3f} "
            f"{noises['comparison'] / share * 1e3:11.3f} {noises['latch'] / share * 1e3:9.3f} "
            f"{result['noise_input'] * 1e3:9.3f}")
    lines += ["", "corner   latch Veff/V  gamma  least C_L/fF  latch node/fF"]
    for result in results:
        lines.append(f"{result['corner']:<8} {result['latch_veff']:12.3f} "
                     f"{result['latch_gamma']:6.2f} {result['latch_load'] * 1e15:13.2f} "
                     f"{result['latch_node'] * 1e15:14.2f}")
    return lines
