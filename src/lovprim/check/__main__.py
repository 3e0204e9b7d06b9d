import argparse
import sys

from lovprim.check import geometry, lef, parasitics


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


def run_lef_cover(arguments):
    try:
        results = lef.check(arguments.lef, arguments.macro, arguments.kit)
    except lef.LefError as error:
        print(f"lef-cover: error: {error}", file=sys.stderr)
        return 1
    status = 0
    for result in results:
        opening = f"{result.clearance_um2:.6f} um2 open within the pin clearance"
        if result.example is None:
            print(f"lef-cover: pass: {result.layer}: no other area open, {opening}")
            continue
        status = 1
        corners = " ".join(f"{value:.3f}" for value in result.example)
        print(f"lef-cover: fail: {result.layer}: {result.open_um2:.6f} um2 of the outline "
              f"under neither OBS nor a pin, the largest piece within {corners}, {opening}")
    return status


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
    command = commands.add_parser(
        "lef-cover", help="OBS and pins cover a macro's outline on met1 to met5")
    command.add_argument("lef")
    command.add_argument("--macro", help="the macro to read when the file holds several")
    command.add_argument("--kit", default="sky130")
    command.set_defaults(run=run_lef_cover)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
