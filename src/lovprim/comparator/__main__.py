import argparse
import sys
from pathlib import Path

from lovprim import views
from lovprim.comparator import floorplan, layout, sizing
from lovprim.comparator.schematic import PORTS

PICTURE_HEIGHT = 1600


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lovprim.comparator")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("size", help="size the comparator and print its budget terms")
    command = commands.add_parser("build", help="size the comparator and write its netlists")
    command.add_argument("--out", default="build")
    commands.add_parser("cells", help="list the names of the comparator's own cells")
    command = commands.add_parser("floorplan", help="place the comparator's cells and write "
                                  "the floorplan's GDS")
    command.add_argument("--out", default="build")
    command.add_argument("--picture", help="render the floorplan to this PNG")
    command = commands.add_parser("layout", help="place and route the comparator and write "
                                  "its GDS and LEF")
    command.add_argument("--out", default="build")
    command.add_argument("--picture", help="render the layout to this PNG")
    arguments = parser.parse_args(argv)
    try:
        comparator, results = sizing.size()
    except sizing.SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 2
    if arguments.command == "size":
        print("\n".join(sizing.report(comparator, results)))
        return 0
    if arguments.command == "cells":
        print("\n".join(cell.name for cell in comparator.cells()))
        return 0
    if arguments.command == "floorplan":
        return write_floorplan(comparator, Path(arguments.out), arguments.picture)
    if arguments.command == "layout":
        return write_layout(comparator, Path(arguments.out), arguments.picture)
    out = Path(arguments.out)
    for cell in comparator.cells():
        views.write_cell(cell, out)
        print(f"built {cell.name}")
    views.write_spice(comparator.spice(), out / "spice" / "comparator.spice")
    views.write_spice(comparator.core_spice(), out / "spice" / "comparator_core.spice")
    print("built comparator")
    return 0


def write_floorplan(comparator, out, picture):
    try:
        plan, canvas = floorplan.build(comparator)
    except ValueError as error:
        print(f"floorplan: error: {error}", file=sys.stderr)
        return 2
    path = out / "gds" / f"{floorplan.NAME}.gds"
    views.write_gds(canvas, path)
    figures = floorplan.summary(plan)
    print(f"built {floorplan.NAME}")
    print(f"outline {figures['width_um']:.3f} um by {figures['height_um']:.3f} um, "
          f"area {figures['area_um2']:.1f} um2 of {plan.area_limit_um2:g} um2")
    print(f"cells {figures['cells_um2']:.1f} um2, routing channels "
          f"{100 * figures['channel_share']:.1f}% of the outline")
    if picture:
        height = PICTURE_HEIGHT
        width = round(height * figures["width_um"] / figures["height_um"])
        floorplan.picture(path, picture, width, height, canvas.tech)
        print(f"wrote {picture}, {width} by {height} pixels")
    return 0


def write_layout(comparator, out, picture):
    try:
        plan, router, canvas = layout.build(comparator)
    except ValueError as error:
        print(f"layout: error: {error}", file=sys.stderr)
        return 2
    gds = out / "gds" / f"{layout.NAME}.gds"
    views.write_gds(canvas, gds)
    views.write_lef(canvas, PORTS, out / "lef" / f"{layout.NAME}.lef", layout.USES, cover=True)
    bbox = canvas.bbox()
    print(f"built {layout.NAME}")
    print(f"outline {bbox.width * canvas.tech.DBU_UM:.3f} um by "
          f"{bbox.height * canvas.tech.DBU_UM:.3f} um")
    for route in router.routes:
        if route.unmirrored:
            print(f"{route.net}: {', '.join(route.names[n] for n in route.unmirrored)} "
                  f"joined apart from the mirror image")
    if picture:
        height = PICTURE_HEIGHT
        width = round(height * bbox.width / bbox.height)
        floorplan.picture(gds, picture, width, height, canvas.tech)
        print(f"wrote {picture}, {width} by {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
