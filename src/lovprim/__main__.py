import argparse
import sys

from lovprim import grid, views


def build(grid_path, out):
    for cell in grid.load(grid_path):
        views.write_cell(cell, out)
        print(f"built {cell.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lovprim")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write every view of every grid point")
    command.add_argument("grid")
    command.add_argument("--out", default="build")
    command = commands.add_parser("cells", help="list the cell names of a grid")
    command.add_argument("grid")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments.grid, arguments.out)
        else:
            for cell in grid.load(arguments.grid):
                print(cell.name)
    except grid.GridError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
