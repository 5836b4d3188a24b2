import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DECISIONS = "decisions.txt"
LOG = "run.log"

# Agreement asked of the deck's trnoise amplitudes with the hand formulas below
AMPLITUDE_TOLERANCE = 1e-3

# Share of the offset search's range beyond which the offset counts as not found
OFFSET_RANGE = 0.99

NEWTON_STEPS = 100
HALVINGS = 60

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    input_lsb: float
    decisions: int
    high: int


@dataclass(frozen=True)
class Fit:
    sigma_lsb: float
    mean_lsb: float
    transition: bool


# TRNOISE AMPLITUDES

def white_amplitude(density, step):
    """rms of the samples of one input's trnoise, carrying half of a differential one-sided density.

    Linear interpolation of independent samples of rms A every step gives a one-sided density of
    2 A^2 step at low frequency, so each input gets A = sqrt(density / (4 step))."""
    return math.sqrt(density / (4 * step))


def flicker_amplitude(coefficient):
    """ngspice's 1/f amplitude for one input carrying half of a differential density K / f.

    The generator filters white samples of rms A to a one-sided density A^2 / (pi f), so half of
    K needs A = sqrt(pi K / 2)."""
    return math.sqrt(math.pi * coefficient / 2)


# DECISIONS

def read_decisions(path):
    """(input in LSB, resolved, high) of every decision, in the order they were taken."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    decisions = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            index, level, resolved, high = int(fields[0]), float(fields[1]), int(fields[2]), int(fields[3])
        except (IndexError, ValueError):
            raise NoiseError(f"{path}, line {number}: not a decision: {line!r}") from None
        if len(fields) != 4 or index != len(decisions) or resolved not in (0, 1) or high not in (0, 1):
            raise NoiseError(f"{path}, line {number}: not a decision: {line!r}")
        if not math.isfinite(level):
            raise NoiseError(f"{path}, line {number}: level is not finite: {line!r}")
        decisions.append((level, bool(resolved), bool(high)))
    if not decisions:
        raise NoiseError(f"{path} holds no decisions")
    return decisions


def outcome(level, resolved, high):
    """A decision that has not resolved by the end of its window counts as wrong.

    The right answer is high for an input at or above zero."""
    if resolved:
        return high
    return level < 0


def levels(decisions):
    counts = {}
    for level, resolved, high in decisions:
        key = round(level, 9)
        total, highs = counts.get(key, (0, 0))
        counts[key] = (total + 1, highs + outcome(level, resolved, high))
    return [Level(level, total, highs) for level, (total, highs) in sorted(counts.items())]


# PROBIT FIT

def fit(groups):
    """Maximum-likelihood probit fit of P(high) = Phi((x - mean) / sigma).

    A curve with no rising transition, all one answer or falling, gives the span of the levels as
    sigma. A clean step between two neighbouring levels, where no sigma can be fitted, gives the
    spacing of those levels as an upper bound."""
    if len(groups) < 2:
        raise NoiseError("a probit fit needs at least two levels")
    span = groups[-1].input_lsb - groups[0].input_lsb
    middle = (groups[-1].input_lsb + groups[0].input_lsb) / 2
    highs = sum(group.high for group in groups)
    total = sum(group.decisions for group in groups)
    if highs in (0, total):
        return Fit(span, middle, False)

    if _clean_step(groups[::-1]):
        return Fit(span, middle, False)
    step = _clean_step(groups)
    if step is not None:
        return step

    a, b = _newton(groups)
    if b <= 0:
        return Fit(span, middle, False)
    return Fit(1 / b, -a / b, True)


def _clean_step(groups):
    """A step from all low to all high between two neighbours in the order given, if there is one."""
    for position in range(1, len(groups)):
        below, above = groups[:position], groups[position:]
        if all(group.high == 0 for group in below) and all(group.high == group.decisions for group in above):
            lower, upper = below[-1].input_lsb, above[0].input_lsb
            return Fit(abs(upper - lower), (upper + lower) / 2, True)
    return None


def _likelihood(groups, a, b):
    total = 0.0
    for group in groups:
        z = a + b * group.input_lsb
        total += group.high * _log_phi(z) + (group.decisions - group.high) * _log_phi(-z)
    return total


def _log_phi(z):
    value = 0.5 * math.erfc(-z / math.sqrt(2))
    if value > 0:
        return math.log(value)
    # far tail of the normal distribution
    return -z * z / 2 - math.log(-z * math.sqrt(2 * math.pi))


def _newton(groups):
    """Newton steps with halving on the concave probit log-likelihood in (a, b)."""
    a, b = 0.0, 0.0
    current = _likelihood(groups, a, b)
    for _ in range(NEWTON_STEPS):
        ga = gb = haa = hab = hbb = 0.0
        for group in groups:
            x = group.input_lsb
            z = a + b * x
            density = math.exp(-z * z / 2) / math.sqrt(2 * math.pi)
            p = min(max(0.5 * math.erfc(-z / math.sqrt(2)), 1e-300), 1 - 1e-16)
            q = 1 - p
            # score and expected information of one level
            weight = group.high / p - (group.decisions - group.high) / q
            ga += weight * density
            gb += weight * density * x
            info = group.decisions * density * density / (p * q)
            haa += info
            hab += info * x
            hbb += info * x * x
        determinant = haa * hbb - hab * hab
        if determinant <= 0:
            raise NoiseError("probit fit: the levels do not determine a slope")
        da = (hbb * ga - hab * gb) / determinant
        db = (haa * gb - hab * ga) / determinant
        scale = 1.0
        for _ in range(HALVINGS):
            trial = _likelihood(groups, a + scale * da, b + scale * db)
            if trial >= current:
                break
            scale /= 2
        else:
            raise NoiseError("probit fit: no step raises the likelihood")
        a, b = a + scale * da, b + scale * db
        current = trial
        if abs(scale * da) < 1e-9 * max(1.0, abs(a)) and abs(scale * db) < 1e-9 * max(1.0, abs(b)):
            return a, b
    raise NoiseError(f"probit fit: no convergence in {NEWTON_STEPS} steps")


# RUN LOG

def read_figures(path):
    """name = number lines of the deck's log, the last value of each name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path}: {match.group(1)} is not a number: {line!r}") from None
    return figures


def check_amplitudes(figures):
    """The deck's trnoise amplitudes must follow from its .noise density by the formulas above."""
    needed = ("white_density", "flicker_k", "noise_step", "flicker_scale", "white_amplitude", "flicker_amplitude",
              "decisions")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise NoiseError(f"the run printed no {', '.join(missing)}")
    if figures["white_density"] <= 0 or figures["flicker_k"] < 0 or figures["noise_step"] <= 0:
        raise NoiseError("the .noise fit gave a density that is not positive")
    expected = {
        "white_amplitude": white_amplitude(figures["white_density"], figures["noise_step"]),
        "flicker_amplitude": flicker_amplitude(figures["flicker_k"]) * figures["flicker_scale"],
    }
    for name, value in expected.items():
        if abs(figures[name] - value) > AMPLITUDE_TOLERANCE * abs(value):
            raise NoiseError(f"{name} is {figures[name]:.6g}, the density gives {value:.6g}")


def check_offset(figures):
    """The levels are centred on the offset, so an offset at the end of its search is no centre."""
    missing = [name for name in ("offset_lsb", "offset_limit_lsb") if name not in figures]
    if missing:
        raise NoiseError(f"the run printed no {', '.join(missing)}")
    if abs(figures["offset_lsb"]) >= OFFSET_RANGE * figures["offset_limit_lsb"]:
        raise NoiseError(f"offset of {figures['offset_lsb']:.3g} LSB is at the end of the search, "
                         f"+-{figures['offset_limit_lsb']:.3g} LSB")


def measure(folder):
    folder = Path(folder)
    figures = read_figures(folder / LOG)
    check_amplitudes(figures)
    check_offset(figures)
    decisions = read_decisions(folder / DECISIONS)
    if len(decisions) != figures["decisions"]:
        raise NoiseError(f"{DECISIONS} holds {len(decisions)} decisions, the run asked for {figures['decisions']:g}")
    groups = levels(decisions)
    result = fit(groups)
    unresolved = sum(1 for _, resolved, _ in decisions if not resolved)
    return result, unresolved, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result, unresolved, count = measure(folder)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"input_lsb = {result.sigma_lsb:.4f}")
    print(f"fit_mean_lsb = {result.mean_lsb:.4f}")
    print(f"unresolved = {unresolved}")
    print(f"levels = {count}")
    if not result.transition:
        print("note: no rising transition across the levels; sigma is their span")
    return 0


if __name__ == "__main__":
    sys.exit(main())
