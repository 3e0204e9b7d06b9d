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
    arguments = parser.parse_args(argv)
    try:
        comparator, results = sizing.size()
    except sizing.SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 2
    if arguments.command == "size":
        print("\n".join(sizing.report(comparator, results)))
        return 0
    out = Path(arguments.out) / "spice"
    views.write_spice(comparator.spice(), out / "comparator.spice")
    views.write_spice(comparator.core_spice(), out / "comparator_core.spice")
    print("built comparator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
