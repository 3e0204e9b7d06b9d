import pytest

from lovprim import grid, tech
from lovprim.comparator import sizing
from lovprim.__main__ import main

from conftest import GRID

ENTRY = """kit = "sky130"

[[diffpair]]
device = "nfet"
w = 2
l = 1
fingers = 2
"""


def write(tmp_path, text):
    path = tmp_path / "grid.toml"
    path.write_text(text)
    return path


def test_grid_lists_its_cells():
    assert [cell.name for cell in grid.load(GRID)] == [
        "diffpair_nfet_w2_l1_f2",
        "diffpair_nfet_w2_l1_f4",
        "diffpair_nfet_w2_l1_f8",
        "diffpair_pfet_w4_l0p5_f2",
        "diffpair_pfet_w0p5_l2_f2",
        "mirror_nfet_w2_l1_1to1_u2",
        "mirror_nfet_w2_l1_1to4_u2",
        "mirror_pfet_w2_l1_1to2_u2",
        "mirror_nfet_w2_l1_1to4to1_u2",
        "mirror_pfet_w0p5_l2_4to7to7_u2",
        "switch_nfet_w1_l0p5",
        "switch_nfet_w4_l0p5",
        "switch_pfet_w1_l0p5",
        "switch_pfet_w2_l0p5",
        "caparray_w6_h6_4to4",
        "caparray_w10_h10_1to1to2to4",
        "caparray_w4p25_h4p25_4to4",
        "caparray_w5p35_h5p35_4to4",
        "tapring_w5_h5_r0p34_switch_nfet_w1_l0p5",
        "tapring_w24_h12_r0p5_diffpair_nfet_w2_l1_f2",
        "nwellring_w5_h5_r0p34_switch_pfet_w2_l0p5",
        "nwellring_w24_h12_r0p5_diffpair_pfet_w4_l0p5_f2",
    ]


def test_grid_holds_the_comparators_cells():
    comparator, _ = sizing.size()
    names = {cell.name for cell in grid.load(GRID)}
    for cell in (comparator.pair(), comparator.bias(), comparator.sources(),
                 comparator.diodes(), comparator.switch(), comparator.equaliser(),
                 comparator.capacitors()):
        assert cell.name in names


def test_signoff_lists_exactly_the_grid():
    text = (GRID.parent.parent.parent / "signoff" / "primitives.toml").read_text()
    listed = text.split("cells = [", 1)[1].split("]", 1)[0]
    names = [name.strip().strip('",') for name in listed.split() if name.strip()]
    comparator, _ = sizing.size()
    assert names == ([cell.name for cell in grid.load(GRID)]
                     + [cell.name for cell in comparator.cells()])


def test_missing_field_fails(tmp_path):
    path = write(tmp_path, ENTRY.replace("w = 2\n", ""))
    with pytest.raises(grid.GridError, match=r"\[\[diffpair\]\] entry 1 lacks field w"):
        grid.load(path)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, ENTRY.replace("fingers = 2", "fingers = "))
    with pytest.raises(grid.GridError, match="cannot read the grid file"):
        grid.load(path)


def test_wrong_type_fails(tmp_path):
    path = write(tmp_path, ENTRY.replace("fingers = 2", 'fingers = "two"'))
    with pytest.raises(grid.GridError, match="fingers must be an integer"):
        grid.load(path)


def test_unknown_field_fails(tmp_path):
    path = write(tmp_path, ENTRY + "colour = 1\n")
    with pytest.raises(grid.GridError, match="unknown field colour"):
        grid.load(path)


def test_size_that_cannot_be_drawn_fails(tmp_path):
    path = write(tmp_path, ENTRY.replace("l = 1", "l = 0.495"))
    with pytest.raises(grid.GridError, match="poly.13"):
        grid.load(path)
    path = write(tmp_path, ENTRY.replace("w = 2", "w = 2.002"))
    with pytest.raises(grid.GridError, match="not on the 0.005 um grid"):
        grid.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(grid.GridError, match="no such grid file"):
        grid.load(tmp_path / "absent.toml")


def test_unknown_kit_fails(tmp_path):
    path = write(tmp_path, ENTRY.replace('"sky130"', '"nokit"'))
    with pytest.raises(grid.GridError, match="no technology named 'nokit'"):
        grid.load(path)
    with pytest.raises(tech.UnknownTechnology, match="nokit"):
        tech.load("nokit")


def test_command_reports_a_bad_grid(tmp_path, capsys):
    path = write(tmp_path, ENTRY.replace('"sky130"', '"nokit"'))
    assert main(["build", str(path), "--out", str(tmp_path / "out")]) == 2
    assert "no technology named 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_ratio_must_be_text(tmp_path):
    entry = 'kit = "sky130"\n\n[[mirror]]\ndevice = "nfet"\nw = 2\nl = 1\nratio = 4\n'
    path = write(tmp_path, entry)
    with pytest.raises(grid.GridError, match="ratio must be a string"):
        grid.load(path)
    path = write(tmp_path, entry.replace("ratio = 4", 'ratio = "1:x"'))
    with pytest.raises(grid.GridError, match="whole numbers"):
        grid.load(path)


RING = """kit = "sky130"

[[tapring]]
inner_width = 5
inner_height = 5
encloses = {switch = {device = "nfet", w = 1, l = 0.5}}
"""


def test_ring_with_its_device_loads(tmp_path):
    cell, = grid.load(write(tmp_path, RING))
    assert cell.name == "tapring_w5_h5_r0p34_switch_nfet_w1_l0p5"
    assert cell.encloses.name == "switch_nfet_w1_l0p5"


def test_ring_without_its_device_fails(tmp_path):
    path = write(tmp_path, RING.replace('encloses = {switch = {device = "nfet", w = 1, '
                                        'l = 0.5}}\n', ""))
    with pytest.raises(grid.GridError, match="entry 1 encloses no device"):
        grid.load(path)


def test_garbled_enclosed_device_fails(tmp_path):
    path = write(tmp_path, RING.replace("switch = {", "valve = {"))
    with pytest.raises(grid.GridError, match="unknown primitive valve"):
        grid.load(path)
    path = write(tmp_path, RING.replace("w = 1, ", ""))
    with pytest.raises(grid.GridError, match="encloses lacks field w"):
        grid.load(path)
    path = write(tmp_path, RING.replace('{switch = {device = "nfet", w = 1, l = 0.5}}', '"switch"'))
    with pytest.raises(grid.GridError, match="encloses must be a table of one primitive"):
        grid.load(path)
    path = write(tmp_path, RING.replace('"nfet"', '"pfet"'))
    with pytest.raises(grid.GridError, match="a tap ring encloses only nfet"):
        grid.load(path)
