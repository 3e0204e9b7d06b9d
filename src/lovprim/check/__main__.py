import argparse
import sys

from lovprim.check import geometry, parasitics


def run_geometry(arguments):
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


def run_parasitics(arguments):
    try:
        pairs = [parasitics.parse_pair(pair) for pair in arguments.pair]
        limit = parasitics.limit_of(arguments.limit)
        balances = parasitics.measure(arguments.netlist, pairs)
    except parasitics.ParasiticsError as error:
        print(f"parasitics: error: {error}", file=sys.stderr)
        return 1
    for balance in balances:
        print(f"parasitics: {balance.first} {balance.first_farads / parasitics.FEMTO:.2f} fF, "
              f"{balance.second} {balance.second_farads / parasitics.FEMTO:.2f} fF, "
              f"{balance.difference * 100:.2f}%")
    problems = parasitics.problems(balances, limit)
    for problem in problems:
        print(f"parasitics: fail: {problem}")
    if problems:
        return 1
    print(f"parasitics: pass: {arguments.netlist}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lovprim.check")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser(
        "geometry", help="centroids, dummies, unit placement and rings of a cell")
    command.add_argument("gds")
    command.add_argument("--intent", required=True)
    command.set_defaults(run=run_geometry)
    command = commands.add_parser(
        "parasitics", help="balance of the extracted capacitance of matched net pairs")
    command.add_argument("netlist")
    command.add_argument("--pair", action="append", required=True,
                         help="two nets written as first:second")
    command.add_argument("--limit", default=str(parasitics.LIMIT),
                         help="largest difference over the mean that passes")
    command.set_defaults(run=run_parasitics)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
