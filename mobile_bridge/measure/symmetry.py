import math
import re
from dataclasses import dataclass
from pathlib import Path

# A mirror pair's couplings to a third net may differ by this share of the larger one, or by the
# floor, whichever is larger
RELATIVE = 0.10
FLOOR = 0.3e-15

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.I)


class SymmetryError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    """C(left, net) against C(right, partner), where partner is the net's mirror."""
    pair: tuple
    net: str
    partner: str
    left: float
    right: float

    @property
    def difference(self):
        return abs(self.left - self.right)

    @property
    def allowed(self):
        return max(RELATIVE * max(self.left, self.right), FLOOR)

    @property
    def miss(self):
        return self.difference > self.allowed


@dataclass(frozen=True)
class Balance:
    pair: tuple
    comparisons: tuple

    @property
    def largest(self):
        return max(self.comparisons, key=lambda item: item.difference)

    @property
    def misses(self):
        return tuple(item for item in self.comparisons if item.miss)


# EXTRACTED NETLIST

def read_couplings(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SymmetryError(f"cannot read {path}: {error.strerror}") from None
    return parse_couplings(text, path)


def parse_couplings(text, source="netlist"):
    """Farads between each unordered pair of nets, as frozensets of upper-case names.

    SPICE names are not case-sensitive, and Magic writes inner nets in lower case."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] in "*Xx" or fields[0].lower() in (".subckt", ".ends"):
            continue
        where = f"{source}, line {number}"

        # A continuation could carry a capacitor's nets or value, so we refuse it rather than guess
        if fields[0][0] == "+":
            raise SymmetryError(f"{where}: continuation lines are not read: {line!r}")
        if fields[0][0] not in "Cc" or len(fields) != 4:
            raise SymmetryError(f"{where}: not a coupling capacitor: {line!r}")

        first, second = fields[1].upper(), fields[2].upper()
        value = _farads(fields[3])
        if value is None:
            raise SymmetryError(f"{where}: value is not a number: {line!r}")
        if not math.isfinite(value) or value < 0:
            raise SymmetryError(f"{where}: value is not a finite capacitance: {line!r}")
        if first == second:
            raise SymmetryError(f"{where}: capacitor joins a net to itself: {line!r}")
        key = frozenset((first, second))
        found[key] = found.get(key, 0.0) + value
    if not found:
        raise SymmetryError(f"{source} holds no coupling capacitors")
    return found


def _farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# MIRROR PAIRS

def compare(couplings, pairs):
    """One Balance for each mirror pair (left, right), in the order given.

    Each net that couples to either side is compared, the pair's own coupling excepted."""
    partners = {}
    for left, right in pairs:
        partners[left.upper()] = right.upper()
        partners[right.upper()] = left.upper()

    neighbours = {}
    for key, value in couplings.items():
        first, second = key
        neighbours.setdefault(first, {})[second] = value
        neighbours.setdefault(second, {})[first] = value

    balances = []
    for left, right in pairs:
        left, right = left.upper(), right.upper()
        for net in (left, right):
            if net not in neighbours:
                raise SymmetryError(f"mirror net {net} is not in the netlist")
            if not set(neighbours[net]) - {left, right}:
                raise SymmetryError(f"mirror net {net} couples to no net but its partner")

        on_left, on_right = neighbours[left], neighbours[right]
        thirds = (set(on_left) | {partners.get(net, net) for net in on_right}) - {left, right}
        comparisons = []
        for net in sorted(thirds):
            partner = partners.get(net, net)
            comparisons.append(Comparison((left, right), net, partner, on_left.get(net, 0.0),
                                          on_right.get(partner, 0.0)))
        balances.append(Balance((left, right), tuple(comparisons)))
    return tuple(balances)


# REPORT

def report(balances):
    for balance in balances:
        left, right = balance.pair
        largest = balance.largest
        print(f"{left}/{right}: largest difference {largest.difference * 1e15:.3f} fF, {_values(largest)}")
        for item in balance.misses:
            print(f"  miss: {_values(item)}, {item.difference * 1e15:.3f} fF apart, "
                  f"{item.allowed * 1e15:.3f} fF allowed")


def _values(item):
    left, right = item.pair
    return f"{left}-{item.net} {item.left * 1e15:.3f} fF, {right}-{item.partner} {item.right * 1e15:.3f} fF"
