import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .figures import FigureError, read_log

LOG = "run.log"
CODES = "codes.txt"

# Largest difference between an element's rising and falling step, as a share of the mean LSB
SETTLED_LSB = 0.01

# Indices without leading zeros, so that no two names share an element
STEP = re.compile(r"(step|back)_([tb])(0|[1-9][0-9]*)_([pn])")


class LinearityError(Exception):
    pass


@dataclass(frozen=True)
class Weights:
    thermometer: tuple
    binary: tuple

    @property
    def codes(self):
        return (len(self.thermometer) + 1) * 2 ** len(self.binary)


@dataclass(frozen=True)
class Worst:
    value: float
    code: int


@dataclass(frozen=True)
class Linearity:
    lsb: float
    transitions: tuple
    dnl: dict
    inl: dict
    cds_inl: dict

    def worst(self, name):
        """Largest magnitude and its code; the lowest code of equal magnitudes."""
        values = getattr(self, name)
        code = max(values, key=lambda key: (abs(values[key]), -key))
        return Worst(values[code], code)


# TRANSFER

def transitions(weights):
    """Transition level of every code from 1 up: the DAC value of the code itself.

    A SAR sets the lower bits to zero when it tries a bit, so the transition from D - 1 to D is
    decided against the DAC at D. Thermometer element i is on for the codes from i times the binary
    range up."""
    binary_range = 2 ** len(weights.binary)
    levels = []
    for code in range(1, weights.codes):
        elements, rest = divmod(code, binary_range)
        level = sum(weights.thermometer[:elements])
        for position, weight in enumerate(weights.binary):
            if rest >> (len(weights.binary) - 1 - position) & 1:
                level += weight
        levels.append(level)
    return levels


def linearity(weights):
    """DNL of codes 1 to N - 2, INL of transitions 1 to N - 1 against the end points, and the folded INL
    of a CDS pair, whose second code is N - 1 - D1.

    The second conversion sees the mirrored input, so transition k of the first meets transition
    N - k of the second and the pair's mean moves by (INL(k) - INL(N - k)) / 2."""
    if weights.codes < 4:
        raise LinearityError("a DAC of fewer than four codes has no inner code")
    levels = transitions(weights)
    last = weights.codes - 1
    lsb = (levels[-1] - levels[0]) / (last - 1)
    if lsb <= 0:
        raise LinearityError("the end points do not rise")
    level = dict(zip(range(1, last + 1), levels))
    dnl = {code: (level[code + 1] - level[code]) / lsb - 1 for code in range(1, last)}
    inl = {code: (level[code] - level[1]) / lsb - (code - 1) for code in range(1, last + 1)}
    cds_inl = {code: (inl[code] - inl[weights.codes - code]) / 2 for code in range(1, last + 1)}
    return Linearity(lsb, tuple(levels), dnl, inl, cds_inl)


# RUN LOG

def read_steps(path):
    """Rising and falling steps of every element on both sides, in the deck's unit."""
    try:
        figures = read_log(path, STEP)
    except FigureError as error:
        raise LinearityError(str(error)) from None
    steps = {}
    for name, value in figures.items():
        kind, tile, index, side = STEP.fullmatch(name).groups()
        steps[(kind, tile, int(index), side)] = value
    return steps


def weights_from_steps(steps):
    """Differential weight of each element: its P step less its N step, which falls.

    Every element must have both steps on both sides, the thermometer elements must count one
    short of a power of two, and the binary bits must run from 0 without a gap."""
    names = {(tile, index) for _, tile, index, _ in steps}
    thermometer = sorted(index for tile, index in names if tile == "t")
    binary = sorted(index for tile, index in names if tile == "b")
    if thermometer != list(range(1, len(thermometer) + 1)) or (len(thermometer) + 1) & len(thermometer):
        raise LinearityError(f"thermometer elements {thermometer} are not 1 to 2^k - 1")
    if binary != list(range(len(binary))):
        raise LinearityError(f"binary bits {binary} do not run from 0")
    missing = [f"{kind}_{tile}{index}_{side}" for tile, index in sorted(names) for kind in ("step", "back")
               for side in ("p", "n") if (kind, tile, index, side) not in steps]
    if missing:
        raise LinearityError(f"the run printed no {', '.join(missing)}")

    def weight(tile, index):
        rise_p, rise_n = steps[("step", tile, index, "p")], steps[("step", tile, index, "n")]
        if rise_p <= 0 or rise_n >= 0:
            raise LinearityError(f"{tile}{index}: the P step must rise and the N step fall, "
                                 f"not {rise_p:g} and {rise_n:g}")
        return rise_p - rise_n

    return Weights(tuple(weight("t", index) for index in thermometer),
                   tuple(weight("b", index) for index in reversed(binary)))


def check_settled(steps, lsb):
    """Each element's falling step must repeat its rising one, or the slot was too short."""
    differences = {key[1:]: abs(steps[("back",) + key[1:]] - value) for key, value in steps.items() if key[0] == "step"}
    (tile, index, side), difference = max(differences.items(), key=lambda item: item[1])
    if difference > SETTLED_LSB * lsb:
        raise LinearityError(f"{tile}{index}_{side}: falling and rising steps differ by {difference / lsb:.3g} LSB, "
                             f"more than {SETTLED_LSB:g}")


def write_codes(path, result):
    lines = ["code transition_lsb dnl_lsb inl_lsb cds_inl_lsb"]
    for code, level in enumerate(result.transitions, 1):
        dnl = result.dnl.get(code)
        lines.append(f"{code} {level / result.lsb:.6f} {'-' if dnl is None else f'{dnl:.6f}'} "
                     f"{result.inl[code]:.6f} {result.cds_inl[code]:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def measure(folder):
    folder = Path(folder)
    steps = read_steps(folder / LOG)
    result = linearity(weights_from_steps(steps))
    check_settled(steps, result.lsb)
    write_codes(folder / CODES, result)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = measure(folder)
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"lsb_uv = {result.lsb:.4f}")
    for name in ("dnl", "inl", "cds_inl"):
        worst = result.worst(name)
        print(f"{name}_lsb = {abs(worst.value):.4f}")
        print(f"{name}_signed_lsb = {worst.value:.4f}")
        print(f"{name}_code = {worst.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
