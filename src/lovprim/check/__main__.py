import argparse
import sys

from lovprim.check import geometry


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lovprim.check")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser(
        "geometry", help="centroids, dummies, unit placement and rings of a cell")
    command.add_argument("gds")
    command.add_argument("--intent", required=True)
    arguments = parser.parse_args(argv)
    try:
        problems = geometry.check(arguments.gds, arguments.intent)
    except geometry.GeometryError as error:
        print(f"geometry: error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"geometry: fail: {problem}")
    if problems:
        return 1
    print(f"geometry: pass: {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
