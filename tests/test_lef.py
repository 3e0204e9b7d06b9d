import re

import klayout.db as kdb
import pytest

from lovprim.primitives import DiffPair, NwellRing, TapRing
from lovprim.views import lef_text


def pins(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


def size(text):
    match = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    return float(match[1]), float(match[2])


@pytest.mark.parametrize("cell", ["diffpair_nfet_w2_l1_f4", "diffpair_nfet_w2_l1_f2"])
def test_pair_lef_has_one_pin_per_port_and_obstructions(built, cell):
    text = (built / "lef" / f"{cell}.lef").read_text()
    assert pins(text) == list(DiffPair.ports)
    assert "  CLASS BLOCK ;" in text
    obs = text.split("  OBS\n", 1)[1].split("\n  END\n", 1)[0]
    assert "LAYER met1 ;" in obs and "LAYER li1 ;" in obs
    assert "RECT" in obs
    for name in DiffPair.ports:
        block = text.split(f"  PIN {name}\n", 1)[1].split(f"  END {name}\n", 1)[0]
        assert "RECT" in block


def test_lef_size_is_the_gds_bounding_box(built):
    text = (built / "lef" / "diffpair_nfet_w2_l1_f4.lef").read_text()
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "diffpair_nfet_w2_l1_f4.gds"))
    box = layout.top_cell().dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert size(text) == pytest.approx((box.width(), box.height()), abs=1e-6)


def test_ground_pins(built):
    text = (built / "lef" / "tapring_w5_h5_r0p34_switch_nfet_w1_l0p5.lef").read_text()
    assert pins(text) == ["a", "b", "g", "gd", "vss"]
    vss = text.split("  PIN vss\n", 1)[1].split("  END vss\n", 1)[0]
    assert "    USE GROUND ;" in vss
    assert text.count("USE GROUND") == 1
    text = lef_text(TapRing(5, 5).draw(), ("vss",), TapRing(5, 5).uses)
    assert pins(text) == ["vss"]
    assert "    USE GROUND ;" in text
    text = (built / "lef" / "diffpair_nfet_w2_l1_f2.lef").read_text()
    body = text.split("  PIN body\n", 1)[1].split("  END body\n", 1)[0]
    assert "    USE GROUND ;" in body
    assert text.count("USE GROUND") == 1


def test_power_pins(built):
    for cell in ("nwellring_w5_h5_r0p34_switch_pfet_w2_l0p5", "diffpair_pfet_w4_l0p5_f2",
                 "mirror_pfet_w2_l1_1to2_u2"):
        text = (built / "lef" / f"{cell}.lef").read_text()
        assert text.count("USE POWER") == 1, cell
        assert "USE GROUND" not in text, cell
    text = (built / "lef" / "mirror_nfet_w2_l1_1to4_u2.lef").read_text()
    assert pins(text) == ["dref", "dout", "s", "body"]
    body = text.split("  PIN body\n", 1)[1].split("  END body\n", 1)[0]
    assert "    USE GROUND ;" in body


def test_lef_without_a_labelled_port_fails():
    canvas = TapRing(5, 5).draw()
    with pytest.raises(ValueError, match="no labelled metal for port vdd"):
        lef_text(canvas, ("vss", "vdd"))


def test_ring_size_against_hand_value(built):
    text = (built / "lef" / "tapring_w5_h5_r0p34_switch_nfet_w1_l0p5.lef").read_text()
    side = 5 + 2 * 0.34 + 2 * 0.185
    assert size(text) == pytest.approx((side, side), abs=1e-6)
    text = (built / "lef" / "nwellring_w24_h12_r0p5_diffpair_pfet_w4_l0p5_f2.lef").read_text()
    assert size(text) == pytest.approx((24 + 2 * 0.5 + 2 * 0.33, 12 + 2 * 0.5 + 2 * 0.33),
                                       abs=1e-6)
    text = lef_text(NwellRing(5, 5).draw(), ("vdd",))
    side = 5 + 2 * 0.34 + 2 * 0.33
    assert size(text) == pytest.approx((side, side), abs=1e-6)
