import argparse
import sys
from pathlib import Path

from lovprim import views
from lovprim.comparator import sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lovprim.comparator")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("size", help="size the comparator and print its budget terms")
    command = commands.add_parser("build", help="size the comparator and write its netlists")
    command.add_argument("--out", default="build")
    commands.add_parser("cells", help="list the names of the comparator's own cells")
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
    out = Path(arguments.out)
    for cell in comparator.cells():
        canvas = cell.draw()
        views.write_gds(canvas, out / "gds" / f"{cell.name}.gds")
        views.write_spice(cell.spice(), out / "spice" / f"{cell.name}.spice")
        views.write_lef(canvas, cell.ports, out / "lef" / f"{cell.name}.lef", cell.uses)
        views.write_intent(cell.intent(), out / "intent" / f"{cell.name}.json")
        print(f"built {cell.name}")
    views.write_spice(comparator.spice(), out / "spice" / "comparator.spice")
    views.write_spice(comparator.core_spice(), out / "spice" / "comparator_core.spice")
    print("built comparator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
