"""SKY130 layer numbers, device names and the design rules that the generators use.

Rules are in micrometres and keyed by their name in the kit's rule decks. The
keys that no deck checks (the thick-oxide marker and implant enclosures) are
drawn as the kit's own generators draw them and carry a descriptive name.
"""

NAME = "sky130"
DBU_UM = 0.001
GRID_UM = 0.005

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

MIM = "sky130_fd_pr__cap_mim_m3_1"

# The kit's combined models, in the order that the sign-off command includes them.
COMBINED = "sky130A/libs.tech/combined"
# corner: fet process, resistor and capacitor corner, rescap file stem, temperature in C
MODEL_CORNERS = {
    "tt": ("tt", "nom", "typical__cap_typical", 27),
    "ss_hot": ("ss", "high", "high__cap_high", 125),
    "ff_cold": ("ff", "low", "low__cap_low", -40),
}


def model_files(corner):
    """The combined model files of a corner, relative to COMBINED under PDK_ROOT."""
    fet, passive, rescap, _ = MODEL_CORNERS[corner]
    names = [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{passive}.spice",
             f"continuous/parameters_cap_{passive}.spice"]
    names += [f"continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice",
              f"rescap/res_{rescap}.spice", f"rescap/res_{rescap}__lin.spice"]
    return names

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
}

LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

# Text on the kit's text layer names an inner net for the geometric check; the
# sign-off command's extraction takes no port from it.
PROBE = (83, 44)

ROUTING = ["li1", "met1", "met2", "met3", "met4", "met5"]

RULES = {
    "difftap.3": 0.27,
    "diff/tap.2": 0.42,
    "diff/tap.15a": 0.3,
    "diff/tap.15b": 0.37,
    "diff/tap.17": 0.33,
    "diff/tap.19": 0.33,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "poly.13": 0.5,
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.14": 0.19,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "via.1a": 0.15,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "hvntm.3": 0.185,
    "psdm.1": 0.38,
    "psdm.5a": 0.125,
    "nsdm.1": 0.38,
    "nwell.1": 0.84,
    "m2.1": 0.14,
    "via2.1a": 0.2,
    "via2.4": 0.04,
    "via2.5": 0.085,
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,
    "m3.6": 0.24,
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,
    "via3.5": 0.09,
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,
    "m4.4a": 0.24,
    "m4.5ab": 0.4,
    "capm.1": 1.0,
    "capm.2b": 1.2,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.6": 20.0,
    # Magic's capm.11, capm to unrelated met3; the KLayout deck checks only 0.5
    "capm.11": 1.34,
    # no deck checks these four; drawn as the kit's generators draw them
    "npc.enclosure": 0.1,
    "hvi.enclosure": 0.185,
    "nsdm.enclosure": 0.125,
    "psdm.enclosure": 0.125,
}
