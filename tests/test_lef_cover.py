from pathlib import Path

import klayout.db as kdb
import pytest

from lovprim import grid, views
from lovprim.check import lef
from lovprim.check.__main__ import main
from lovprim.geometry import Box, Canvas
from lovprim.tech import sky130

ROOT = Path(__file__).resolve().parent.parent
GRID = ROOT / "tests" / "cases" / "primitives.toml"
LAYERS = ("met1", "met2", "met3", "met4", "met5")


def small_canvas():
    canvas = Canvas(sky130, "cover_cell")
    canvas.box("li1", Box(0, 0, 6000, 4000))
    canvas.port("a", "met1", Box(1000, 1000, 2000, 1400))
    canvas.box("met1", Box(3000, 500, 5500, 800))
    canvas.port("b", "met2", Box(3000, 2000, 5000, 2400))
    canvas.port("c", "met4", Box(500, 2500, 1500, 3500))
    return canvas


def write(tmp_path, text, name="cell.lef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def open_layers(results):
    return [result.layer for result in results if result.example is not None]


def rects(region):
    pieces = region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    return [piece.bbox() for piece in pieces.each()]


def um(value):
    return f"{value / 1000:.3f}"


def macro(name="cell", size=(10, 10), obstructions=None, pins=(), header=None):
    """A macro of size in um; obstructions maps a layer to its boxes in nm, full cover if None."""
    width, height = (round(side * 1000) for side in size)
    if obstructions is None:
        obstructions = {layer: [kdb.Box(0, 0, width, height)] for layer in LAYERS}
    lines = [f"MACRO {name}", "  CLASS BLOCK ;"]
    lines += header if header is not None else ["  ORIGIN 0 0 ;",
                                                f"  SIZE {size[0]} BY {size[1]} ;"]
    for index, (layer, box) in enumerate(pins):
        lines += [f"  PIN p{index}", "    USE SIGNAL ;", "    PORT", f"      LAYER {layer} ;",
                  f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;",
                  "    END", f"  END p{index}"]
    lines.append("  OBS")
    for layer, boxes in obstructions.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"
                  for box in boxes]
    lines += ["  END", f"END {name}"]
    return "\n".join(lines) + "\n"


def library(*macros):
    return "VERSION 5.7 ;\n" + "".join(macros) + "\nEND LIBRARY\n"


def holed(holes, size=10000):
    region = kdb.Region(kdb.Box(0, 0, size, size))
    for hole in holes:
        region -= kdb.Region(hole)
    return rects(region)


def test_covered_cell_passes_every_layer(tmp_path):
    path = write(tmp_path, views.lef_text(small_canvas(), ("a", "b", "c"), cover=True))
    results = lef.check(path)
    assert [result.layer for result in results] == list(LAYERS)
    assert open_layers(results) == []
    assert all(result.open_um2 == 0 for result in results)
    clearance = {result.layer: result.clearance_um2 for result in results}
    assert clearance["met1"] == pytest.approx(1.28 * 0.68 - 1.0 * 0.4, abs=1e-9)
    assert clearance["met4"] == pytest.approx(1.6 * 1.6 - 1.0 * 1.0, abs=1e-9)
    assert clearance["met3"] == 0 and clearance["met5"] == 0


def test_covered_lef_keeps_li1_as_drawn_and_the_pins(tmp_path):
    text = views.lef_text(small_canvas(), ("a", "b", "c"), cover=True)
    obs = text.split("  OBS\n", 1)[1]
    assert "    LAYER li1 ;\n      RECT 0.000 0.000 6.000 4.000 ;\n" in obs
    assert "      LAYER met2 ;\n        RECT 3.000 2.000 5.000 2.400 ;\n" in text
    assert text == views.lef_text(small_canvas(), ("a", "b", "c"), cover=True)


def test_same_cell_without_cover_fails(tmp_path, capsys):
    path = write(tmp_path, views.lef_text(small_canvas(), ("a", "b", "c")))
    results = {result.layer: result for result in lef.check(path)}
    assert open_layers(results.values()) == list(LAYERS)
    assert results["met5"].open_um2 == pytest.approx(24.0, abs=1e-9)
    assert results["met5"].example == pytest.approx((0, 0, 6, 4))
    assert results["met1"].open_um2 == pytest.approx(24 - 0.4 - 0.75 - (1.28 * 0.68 - 0.4),
                                                     abs=1e-9)
    assert main(["lef-cover", str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[1:3] for line in lines] == [[" fail", f" {layer}"] for layer in LAYERS]


@pytest.mark.parametrize("cell", grid.load(GRID), ids=lambda cell: cell.name)
def test_every_grid_cell_passes_with_cover(tmp_path, cell):
    path = tmp_path / f"{cell.name}.lef"
    views.write_lef(cell.draw(), cell.ports, path, cell.uses, cover=True)
    assert open_layers(lef.check(path)) == []


@pytest.mark.parametrize("name", ["tapring_w5_h5_r0p34_switch_nfet_w1_l0p5",
                                  "switch_nfet_w1_l0p5"])
def test_default_output_matches_the_committed_lef(name):
    cell = next(cell for cell in grid.load(GRID) if cell.name == name)
    canvas = cell.draw()
    committed = (ROOT / "lef" / f"{name}.lef").read_text()
    assert views.lef_text(canvas, cell.ports, cell.uses) == committed
    assert views.lef_text(canvas, cell.ports, cell.uses, cover=False) == committed
    assert views.lef_text(canvas, cell.ports, cell.uses, cover=True) != committed


@pytest.mark.parametrize("holey, whole", [("met4", "met2"), ("met2", "met4")])
def test_a_hole_fails_only_its_layer(tmp_path, holey, whole):
    obstructions = {layer: [kdb.Box(0, 0, 10000, 10000)] for layer in LAYERS}
    obstructions[holey] = holed([kdb.Box(2000, 2000, 3000, 3500)])
    results = {result.layer: result for result in
               lef.check(write(tmp_path, library(macro(obstructions=obstructions))))}
    assert open_layers(results.values()) == [holey]
    assert results[holey].open_um2 == pytest.approx(1.5, abs=1e-9)
    assert results[holey].example == pytest.approx((2, 2, 3, 3.5))
    assert results[whole].open_um2 == 0


@pytest.mark.parametrize("missing, present", [("met4", "met2"), ("met2", "met4")])
def test_a_layer_without_obs_is_open_on_the_whole_outline(tmp_path, missing, present):
    obstructions = {layer: [kdb.Box(0, 0, 10000, 8000)] for layer in LAYERS if layer != missing}
    results = {result.layer: result for result in lef.check(
        write(tmp_path, library(macro(size=(10, 8), obstructions=obstructions))))}
    assert open_layers(results.values()) == [missing]
    assert results[missing].open_um2 == pytest.approx(80.0, abs=1e-9)
    assert results[missing].example == pytest.approx((0, 0, 10, 8))
    assert results[present].open_um2 == 0


@pytest.mark.parametrize("small, large", [
    (kdb.Box(6000, 6000, 7000, 7000), kdb.Box(1000, 1000, 3000, 3000)),
    (kdb.Box(1000, 1000, 2000, 2000), kdb.Box(5000, 5000, 7000, 7000)),
])
def test_the_example_is_the_largest_hole(tmp_path, small, large):
    obstructions = {layer: [kdb.Box(0, 0, 10000, 10000)] for layer in LAYERS}
    obstructions["met3"] = holed([small, large])
    results = {result.layer: result for result in
               lef.check(write(tmp_path, library(macro(obstructions=obstructions))))}
    assert results["met3"].open_um2 == pytest.approx(5.0, abs=1e-9)
    assert results["met3"].example == pytest.approx(
        (large.left / 1000, large.bottom / 1000, large.right / 1000, large.top / 1000))


@pytest.mark.parametrize("layer, grown, passes", [
    ("met1", 140, True), ("met1", 145, False),
    ("met3", 300, True), ("met3", 305, False),
])
def test_hole_around_a_pin(tmp_path, layer, grown, passes):
    pin = kdb.Box(4000, 4000, 5000, 5000)
    obstructions = {name: [kdb.Box(0, 0, 10000, 10000)] for name in LAYERS}
    obstructions[layer] = holed([pin.enlarged(grown, grown)])
    results = {result.layer: result for result in lef.check(
        write(tmp_path, library(macro(obstructions=obstructions, pins=[(layer, pin)]))))}
    side = (1000 + 2 * grown) / 1000
    if passes:
        assert open_layers(results.values()) == []
        assert results[layer].clearance_um2 == pytest.approx(side ** 2 - 1, abs=1e-9)
    else:
        assert open_layers(results.values()) == [layer]
        allowed = (1000 + 2 * (grown - 5)) / 1000
        assert results[layer].open_um2 == pytest.approx(side ** 2 - allowed ** 2, abs=1e-9)


def test_clearance_counts_only_on_the_pin_layer(tmp_path):
    pin = kdb.Box(4000, 4000, 5000, 5000)
    obstructions = {name: [kdb.Box(0, 0, 10000, 10000)] for name in LAYERS}
    obstructions["met1"] = holed([pin.enlarged(140, 140)])
    obstructions["met2"] = holed([pin.enlarged(140, 140)])
    results = {result.layer: result for result in lef.check(
        write(tmp_path, library(macro(obstructions=obstructions, pins=[("met1", pin)]))))}
    assert open_layers(results.values()) == ["met2"]
    assert results["met2"].open_um2 == pytest.approx(1.28 ** 2, abs=1e-9)


def test_macro_is_chosen_by_name(tmp_path, capsys):
    covered = macro("covered")
    bare = macro("bare", obstructions={})
    for text in (library(covered, bare), library(bare, covered)):
        path = write(tmp_path, text)
        with pytest.raises(lef.LefError, match="holds macros .*; name one"):
            lef.check(path)
        assert open_layers(lef.check(path, "covered")) == []
        assert open_layers(lef.check(path, "bare")) == list(LAYERS)
        with pytest.raises(lef.LefError, match="no macro other"):
            lef.check(path, "other")
        assert main(["lef-cover", str(path), "--macro", "covered"]) == 0
        assert main(["lef-cover", str(path), "--macro", "bare"]) == 1
        assert main(["lef-cover", str(path)]) == 1
    assert "name one" in capsys.readouterr().err


def test_cli_passes_a_covered_file(tmp_path, capsys):
    path = write(tmp_path, library(macro()))
    assert main(["lef-cover", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[1:3] for line in lines] == [[" pass", f" {layer}"] for layer in LAYERS]


FULL = "      RECT 0 0 10 10 ;"
GARBLED = {
    "a word in a RECT": (library(macro()).replace("RECT 0.000 0.000 10.000 10.000 ;",
                                                   "RECT 0.000 0.000 ten 10.000 ;", 1),
                         "'ten' where a number should be"),
    "three coordinates": (library(macro()).replace("RECT 0.000 0.000 10.000 10.000 ;",
                                                    "RECT 0.000 0.000 10.000 ;", 1),
                          "3 coordinates, not 4"),
    "not a number": (library(macro()).replace("10.000 10.000 ;", "nan 10.000 ;", 1),
                     "'nan' where a number should be"),
    "off the grid": (library(macro()).replace("10.000 10.000 ;", "10.0005 10.000 ;", 1),
                     "off the 0.001 um database grid"),
    "RECT before LAYER in OBS": (library(macro()).replace("  OBS\n", f"  OBS\n{FULL}\n"),
                                 "RECT in OBS comes before any LAYER"),
    "RECT before LAYER in a PORT": (
        library(macro(pins=[("met1", kdb.Box(0, 0, 1000, 1000))])).replace(
            "      LAYER met1 ;\n        RECT", "        RECT", 1),
        "RECT in PORT of pin p0 comes before any LAYER"),
    "no SIZE": (library(macro(header=["  ORIGIN 0 0 ;"])), "macro cell has no SIZE"),
    "empty SIZE": (library(macro(header=["  ORIGIN 0 0 ;", "  SIZE 0 BY 10 ;"])),
                   "empty SIZE"),
    "garbled SIZE": (library(macro(header=["  ORIGIN 0 0 ;", "  SIZE 10 10 ;"])),
                     "not 'SIZE width BY height ;'"),
    "no ORIGIN": (library(macro(header=["  SIZE 10 BY 10 ;"])), "has no ORIGIN"),
    "ORIGIN off zero": (library(macro(header=["  ORIGIN 0.5 0 ;", "  SIZE 10 BY 10 ;"])),
                        "an ORIGIN other than 0 0"),
    "no END of the macro": (library(macro()).replace("END cell\n", ""),
                            "END LIBRARY inside macro cell"),
    "cut short": (library(macro()).split("  END\nEND cell")[0],
                  "the file ends where the END of OBS"),
    "no semicolon after SIZE": (library(macro()).replace("SIZE 10 BY 10 ;", "SIZE 10 BY 10"),
                                "SIZE has no ;"),
    "no semicolon after LAYER": (library(macro()).replace("LAYER met3 ;", "LAYER met3"),
                                 "LAYER has no ;"),
    "a polygon": (library(macro()).replace("      RECT 0.000 0.000 10.000 10.000 ;",
                                           "      POLYGON 0 0 10 0 10 10 0 10 ;", 1),
                  "POLYGON in OBS is not read by this check"),
    "no macro": ("VERSION 5.7 ;\nEND LIBRARY\n", "no MACRO"),
    "an empty file": ("", "no MACRO"),
    "an unknown statement": ("WIDGET 1 ;\n" + library(macro()), "unknown statement WIDGET"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_input_fails(tmp_path, capsys, case):
    text, message = GARBLED[case]
    path = write(tmp_path, text)
    with pytest.raises(lef.LefError, match=message):
        lef.check(path)
    assert main(["lef-cover", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("lef-cover: error: ")


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(lef.LefError, match="no such LEF file"):
        lef.check(tmp_path / "absent.lef")
    assert main(["lef-cover", str(tmp_path / "absent.lef")]) == 1
    assert "no such LEF file" in capsys.readouterr().err


def test_unknown_kit_fails(tmp_path, capsys):
    path = write(tmp_path, library(macro()))
    assert main(["lef-cover", str(path), "--kit", "nokit"]) == 1
    assert "no technology named 'nokit'" in capsys.readouterr().err


def test_the_committed_lefs_parse():
    for path in sorted((ROOT / "lef").glob("*.lef")):
        assert lef.read(path).name == path.stem


@pytest.mark.xfail(strict=True, raises=ValueError,
                   reason="the sky130 technology module has no m5.2, so a met5 pin gets no "
                          "clearance and the covering LEF is refused")
def test_met5_pin_gets_its_clearance(tmp_path):
    canvas = Canvas(sky130, "met5_cell")
    canvas.box("met4", Box(0, 0, 8000, 8000))
    canvas.port("top", "met5", Box(2000, 2000, 6000, 6000))
    path = tmp_path / "met5_cell.lef"
    views.write_lef(canvas, ("top",), path, cover=True)
    assert open_layers(lef.check(path)) == []
