import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

LIMIT = Decimal("0.02")

# An edge of 3.3 V through 0.1 fF moves one preamplifier output of about 250 fF by
# 1.3 mV, which the latch sees as about 0.2 mV at the input.
COUPLING_LIMIT = Decimal("0.1e-15")
FEMTO = Decimal("1e-15")
SCALES = {"t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
          "m": Decimal("1e-3"), "mil": Decimal("25.4e-6"), "u": Decimal("1e-6"),
          "n": Decimal("1e-9"), "p": Decimal("1e-12"), "f": Decimal("1e-15"),
          "a": Decimal("1e-18")}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                   re.IGNORECASE)


class ParasiticsError(Exception):
    """The check cannot run: the netlist is missing or garbled, or lacks a net."""


@dataclass(frozen=True)
class Balance:
    first: str
    second: str
    first_farads: Decimal
    second_farads: Decimal

    @property
    def difference(self):
        """The difference of the two capacitances over their mean."""
        mean = (self.first_farads + self.second_farads) / 2
        return abs(self.first_farads - self.second_farads) / mean


@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    names: frozenset
    roots: dict
    totals: dict
    couplings: dict

    def root(self, net):
        return self.roots.get(net, net)

    def capacitance(self, net):
        """The sum of every capacitor that touches the net, in farads."""
        total = self.totals.get(self.root(net))
        if total:
            return total
        if net in self.names:
            raise ParasiticsError(f"{self.path}: net {net} of {self.cell} has no capacitance")
        raise ParasiticsError(f"{self.path}: net {net} is not in {self.cell}")

    def coupling(self, net, other):
        """The sum of every capacitor between the two nets, in farads."""
        for name in (net, other):
            if name not in self.names:
                raise ParasiticsError(f"{self.path}: net {name} is not in {self.cell}")
        return self.couplings.get(frozenset((self.root(net), self.root(other))), Decimal(0))


def value(text):
    """Read a SPICE number such as 1.23f, 4e-15 or 0.5fF, in base units."""
    match = VALUE.fullmatch(text)
    if match is None:
        return None
    number, scale = Decimal(match.group(1)), match.group(2)
    return number * SCALES[scale.lower()] if scale else number


def logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ParasiticsError(f"{path}:{number}: a continuation line follows nothing")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:]}")
            continue
        lines.append((number, line))
    return lines


def read_capacitor(path, number, fields):
    if len(fields) != 4:
        raise ParasiticsError(f"{path}:{number}: capacitor {fields[0]} has {len(fields)} fields, "
                              "not a name, two nets and a value")
    farads = value(fields[3])
    if farads is None:
        raise ParasiticsError(f"{path}:{number}: capacitor {fields[0]} has no readable value "
                              f"in {fields[3]!r}")
    if farads < 0:
        raise ParasiticsError(f"{path}:{number}: capacitor {fields[0]} is negative")
    return fields[1], fields[2], farads


def read_wire(path, number, fields):
    """The two nodes of a wire resistance, or None for a resistor device with a model."""
    if len(fields) < 4:
        raise ParasiticsError(f"{path}:{number}: resistor {fields[0]} has {len(fields)} fields, "
                              "too few for two nets and a value")
    if value(fields[3]) is None:
        return None
    return fields[1], fields[2]


def root_of(roots, node):
    while roots.get(node, node) != node:
        node = roots[node]
    return node


def read_netlist(path):
    """Read one flat .subckt and total the capacitance on each of its nets.

    A resistor with a bare value is wire resistance, as Magic writes it with "rc", and the
    nodes it joins sum as one net.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParasiticsError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ParasiticsError(f"{path}: cannot read the netlist: {error}") from None

    cell = None
    ended = False
    names = set()
    capacitors = []
    wires = []
    for number, line in logical_lines(path, text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise ParasiticsError(f"{path}:{number}: a second .subckt, where the check reads "
                                      "one flat cell")
            if len(fields) < 2:
                raise ParasiticsError(f"{path}:{number}: a .subckt without a name")
            cell = fields[1]
            names.update(field for field in fields[2:] if "=" not in field)
        elif keyword == ".ends":
            if cell is None or ended:
                raise ParasiticsError(f"{path}:{number}: an .ends without its .subckt")
            ended = True
        elif keyword in (".include", ".inc", ".lib"):
            raise ParasiticsError(f"{path}:{number}: {fields[0]} brings in another file, where "
                                  "the check reads one")
        elif keyword.startswith("."):
            continue
        elif not keyword[0].isalpha():
            raise ParasiticsError(f"{path}:{number}: {fields[0]!r} starts no element")
        elif cell is None or ended:
            raise ParasiticsError(f"{path}:{number}: element {fields[0]} lies outside the .subckt")
        elif keyword.startswith("c"):
            capacitors.append(read_capacitor(path, number, fields))
            names.update(fields[1:3])
        elif keyword.startswith("r"):
            wire = read_wire(path, number, fields)
            if wire is not None:
                wires.append(wire)
            names.update(fields[1:3])
        else:
            names.update(field for field in fields[1:] if "=" not in field)
    if cell is None:
        raise ParasiticsError(f"{path}: no .subckt")
    if not ended:
        raise ParasiticsError(f"{path}: the .subckt {cell} has no .ends")

    # group nodes joined by wires
    roots = {}
    for first, second in wires:
        first, second = root_of(roots, first), root_of(roots, second)
        if first != second:
            roots[max(first, second)] = min(first, second)
    roots = {node: root_of(roots, node) for node in roots}

    # sum capacitors per net and per pair of nets
    totals = {}
    couplings = {}
    for first, second, farads in capacitors:
        ends = frozenset((roots.get(first, first), roots.get(second, second)))
        for end in ends:
            totals[end] = totals.get(end, Decimal(0)) + farads
        if len(ends) == 2:
            couplings[ends] = couplings.get(ends, Decimal(0)) + farads
    return Netlist(path, cell, frozenset(names), roots, totals, couplings)


def parse_pair(text):
    """Read a pair written as first:second."""
    nets = text.split(":")
    if len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
        raise ParasiticsError(f"pair {text!r} is not two different nets written as first:second")
    return nets[0], nets[1]


def measure(path, pairs):
    """Each pair's two capacitances, read from an extracted netlist."""
    netlist = read_netlist(path)
    balances = []
    for first, second in pairs:
        if first == second:
            raise ParasiticsError(f"pair {first}:{second} names one net twice")
        if netlist.root(first) == netlist.root(second):
            raise ParasiticsError(f"{path}: nets {first} and {second} are joined by wire "
                                  "resistance, so they are one net")
        balances.append(Balance(first, second, netlist.capacitance(first),
                                netlist.capacitance(second)))
    return balances


def limit_of(limit):
    try:
        limit = Decimal(str(limit))
    except InvalidOperation:
        raise ParasiticsError(f"limit {limit!r} is not a number") from None
    if not limit.is_finite() or limit < 0:
        raise ParasiticsError(f"limit {limit} is not a fraction of zero or more")
    return limit


def problems(balances, limit=LIMIT):
    """A line for each pair whose difference is past the limit."""
    limit = limit_of(limit)
    lines = []
    for balance in balances:
        if balance.difference <= limit:
            continue
        nets = [(balance.first, balance.first_farads), (balance.second, balance.second_farads)]
        (smaller, low), (larger, high) = sorted(nets, key=lambda net: net[1])
        lines.append(f"{balance.first}:{balance.second}: {larger} carries "
                     f"{(high - low) / FEMTO:.2f} fF more than {smaller}, "
                     f"a difference of {balance.difference * 100:.2f}% against a limit of "
                     f"{limit * 100:.2f}%")
    return lines


@dataclass(frozen=True)
class Coupling:
    first: str
    second: str
    aggressor: str
    first_farads: Decimal
    second_farads: Decimal

    @property
    def difference(self):
        return abs(self.first_farads - self.second_farads)


def measure_couplings(path, pairs, aggressors):
    """Each pair's two couplings to each aggressor, read from an extracted netlist."""
    netlist = read_netlist(path)
    found = []
    for first, second in pairs:
        for aggressor in aggressors:
            if aggressor in (first, second):
                raise ParasiticsError(f"aggressor {aggressor} is a net of the pair "
                                      f"{first}:{second}")
            found.append(Coupling(first, second, aggressor, netlist.coupling(first, aggressor),
                                  netlist.coupling(second, aggressor)))
    return found


def coupling_problems(couplings, limit=COUPLING_LIMIT):
    """A line for each pair that meets an aggressor more on one net than the limit allows."""
    limit = limit_of(limit)
    lines = []
    for coupling in couplings:
        if coupling.difference <= limit:
            continue
        nets = [(coupling.first, coupling.first_farads), (coupling.second, coupling.second_farads)]
        (smaller, low), (larger, high) = sorted(nets, key=lambda net: net[1])
        lines.append(f"{coupling.first}:{coupling.second}: {larger} meets {coupling.aggressor} "
                     f"through {high / FEMTO:.3f} fF, {smaller} through {low / FEMTO:.3f} fF, "
                     f"{(high - low) / FEMTO:.3f} fF apart against a limit of "
                     f"{limit / FEMTO:.3f} fF")
    return lines
