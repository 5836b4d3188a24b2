import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .figures import FigureError, read_log

DECISIONS = "decisions.txt"
LOG = "run.log"

# Every figure the deck prints, each once. fit_error_10mhz is read only so that a garbled one
# fails; ngspice's own lines are passed over.
FIGURES = ("white_density", "flicker_k", "fit_error_10mhz", "noise_step", "flicker_scale", "white_amplitude",
           "flicker_amplitude", "pair_current", "integration_capacitance", "takeover_level", "cds_frequency",
           "prediction_ratio", "supply", "predicted_lsb", "offset_lsb", "offset_limit_lsb", "decisions", "chunk",
           "stop_count", "stopped_early")

# Agreement asked of the deck's trnoise amplitudes and predicted sigma with the hand formulas below
AMPLITUDE_TOLERANCE = 1e-3

# Share of the offset search's range beyond which the offset counts as not found
OFFSET_RANGE = 0.99

# Agreement asked of each decision's level with its place in predicted sigmas; the deck prints six
# significant digits
LEVEL_TOLERANCE = 1e-3

# Levels of the short form in predicted sigmas about the offset, in the order of a transient's
# decisions before its rotation
MULTIPLES = (1.6, -0.8, 1.2, -1.6, 0.8, -1.2)

# A curve with no rising transition, and a run that stopped early, print this figure whatever the
# levels; it lies past the row's 0.3 LSB.
NO_TRANSITION_LSB = 1.0

# Chance of the decisions seen at the sigma printed for a curve with no finite fit
STEP_CHANCE = 0.05

NEWTON_STEPS = 100
HALVINGS = 60
SEARCH_STEPS = 200


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    input_lsb: float
    decisions: int
    high: int


@dataclass(frozen=True)
class Fit:
    """sigma and mean of the curve; kind is "fit" for a maximum-likelihood fit, "bound" for the
    upper bound of a curve with no finite fit, and "none" for one with no rising transition."""
    sigma_lsb: float
    mean_lsb: float
    kind: str


@dataclass(frozen=True)
class Decision:
    transient: int
    level: float
    resolved: bool
    high: bool


@dataclass(frozen=True)
class Result:
    fit: Fit
    batch_error_lsb: float | None
    fit_error_lsb: float | None
    unresolved: int
    levels: int
    transients: int
    stopped_early: bool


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
    """Every decision with the transient that took it, in the order they were taken."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    decisions = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            index, transient, level = int(fields[0]), int(fields[1]), float(fields[2])
            resolved, high = int(fields[3]), int(fields[4])
        except (IndexError, ValueError):
            raise NoiseError(f"{path}, line {number}: not a decision: {line!r}") from None
        previous = decisions[-1].transient if decisions else 0
        if (len(fields) != 5 or index != len(decisions) or transient not in (previous, previous + 1)
                or resolved not in (0, 1) or high not in (0, 1)):
            raise NoiseError(f"{path}, line {number}: not a decision: {line!r}")
        if not math.isfinite(level):
            raise NoiseError(f"{path}, line {number}: level is not finite: {line!r}")
        decisions.append(Decision(transient, level, bool(resolved), bool(high)))
    return decisions


def outcome(level, resolved, high):
    """A decision that has not resolved by the end of its window counts as wrong.

    The right answer is high for an input at or above zero."""
    if resolved:
        return high
    return level < 0


def levels(decisions):
    counts = {}
    for decision in decisions:
        key = round(decision.level, 9)
        total, highs = counts.get(key, (0, 0))
        counts[key] = (total + 1, highs + outcome(decision.level, decision.resolved, decision.high))
    return [Level(level, total, highs) for level, (total, highs) in sorted(counts.items())]


def transients(decisions):
    batches = {}
    for decision in decisions:
        batches.setdefault(decision.transient, []).append(decision)
    return [batches[key] for key in sorted(batches)]


def missed_in_a_row(decisions):
    """Decisions at the end of the list that did not resolve within their window."""
    count = 0
    for decision in reversed(decisions):
        if decision.resolved:
            break
        count += 1
    return count


def check_count(decisions, figures):
    """The run took what it asked for, or stopped early where the stop count allows.

    Every transient but the last holds a whole chunk. A run stops early at the end of the first
    transient after which the stop count of decisions in a row has missed the window, and not
    before."""
    asked, chunk, stop_count = figures["decisions"], figures["chunk"], figures["stop_count"]
    stopped = figures["stopped_early"]
    if stopped not in (0, 1) or chunk < 1 or stop_count < 1:
        raise NoiseError(f"stopped_early = {stopped:g}, chunk = {chunk:g} and stop_count = {stop_count:g} "
                         "are not a run's")
    batches = transients(decisions)
    for number, batch in enumerate(batches[:-1]):
        if len(batch) != chunk:
            raise NoiseError(f"transient {number} holds {len(batch)} decisions, not {chunk:g}")
        taken = [decision for earlier in batches[:number + 1] for decision in earlier]
        if missed_in_a_row(taken) >= stop_count:
            raise NoiseError(f"the run went on after transient {number}, which ended {missed_in_a_row(taken)} "
                             f"missed decisions in a row")
    if len(batches[-1]) > chunk:
        raise NoiseError(f"transient {len(batches) - 1} holds {len(batches[-1])} decisions, more than {chunk:g}")
    if not stopped:
        if len(decisions) != asked:
            raise NoiseError(f"{DECISIONS} holds {len(decisions)} decisions, the run asked for {asked:g}")
        return False
    if len(decisions) >= asked or len(batches[-1]) != chunk:
        raise NoiseError(f"the run says it stopped early after {len(decisions)} of {asked:g} decisions")
    if missed_in_a_row(decisions) < stop_count:
        raise NoiseError(f"the run stopped early with {missed_in_a_row(decisions)} missed decisions in a row, "
                         f"fewer than {stop_count:g}")
    return True


# PROBIT FIT

def fit(groups):
    """Maximum-likelihood probit fit of P(high) = Phi((x - mean) / sigma).

    A curve with no rising transition, all one answer or falling, gives NO_TRANSITION_LSB, wherever
    its levels lie. A clean step, or a step through one level with both answers there, has no finite
    fit; it gives the upper bound of step_bound."""
    if len(groups) < 2:
        raise NoiseError("a probit fit needs at least two levels")
    middle = (groups[-1].input_lsb + groups[0].input_lsb) / 2
    highs = sum(group.high for group in groups)
    total = sum(group.decisions for group in groups)
    if highs in (0, total):
        return Fit(NO_TRANSITION_LSB, middle, "none")

    if _separated(groups[::-1]):
        return Fit(NO_TRANSITION_LSB, middle, "none")
    if _separated(groups):
        sigma, mean = step_bound(groups)
        return Fit(sigma, mean, "bound")

    a, b = _newton(groups)
    if b <= 0:
        return Fit(NO_TRANSITION_LSB, middle, "none")
    return Fit(1 / b, -a / b, "fit")


def _separated(groups):
    """All low up to some level and all high above it, in the order given, with both answers at
    one level at most: the likelihood then grows without end as sigma falls."""
    mixed = [index for index, group in enumerate(groups) if 0 < group.high < group.decisions]
    if len(mixed) > 1:
        return False
    for position in range(len(groups) + 1):
        below, above = groups[:position], groups[position:]
        if mixed and mixed[0] not in (position - 1, position):
            continue
        low = all(group.high == 0 for group in below if not 0 < group.high < group.decisions)
        high = all(group.high == group.decisions for group in above if not 0 < group.high < group.decisions)
        if low and high and below and above:
            return True
    return False


# BOUND OF A STEP

def _binomial_likelihood(groups, sigma, mean):
    """The probit log-likelihood with the binomial coefficients, so that it is the chance of the
    counts seen."""
    coefficients = sum(math.lgamma(group.decisions + 1) - math.lgamma(group.high + 1)
                       - math.lgamma(group.decisions - group.high + 1) for group in groups)
    return coefficients + _likelihood(groups, -mean / sigma, 1 / sigma)


def _saturated(groups):
    """Log-likelihood of the decisions with each level at its own share, the most any curve gives."""
    total = 0.0
    for group in groups:
        n, k = group.decisions, group.high
        total += math.lgamma(n + 1) - math.lgamma(k + 1) - math.lgamma(n - k + 1)
        if 0 < k < n:
            total += k * math.log(k / n) + (n - k) * math.log(1 - k / n)
    return total


def _best_mean(groups, sigma):
    """Mean that gives the decisions their greatest likelihood at this sigma, by golden section;
    the probit log-likelihood is concave in the mean."""
    low = groups[0].input_lsb - 10 * sigma
    high = groups[-1].input_lsb + 10 * sigma
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(SEARCH_STEPS):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if _binomial_likelihood(groups, sigma, left) < _binomial_likelihood(groups, sigma, right):
            low = left
        else:
            high = right
    mean = (low + high) / 2
    return mean, _binomial_likelihood(groups, sigma, mean)


def step_bound(groups):
    """Upper 95 % bound of sigma for a curve with no finite fit, and the mean that goes with it.

    It is the sigma at which the decisions, at the best mean, are STEP_CHANCE times as likely as
    they can be at all. For a clean step that is the sigma at which a step as clean comes with a
    5 % chance, the binomial 95 % bound; with one level of both answers the greatest likelihood is
    that of its share, which a vanishing sigma reaches."""
    gaps = [upper.input_lsb - lower.input_lsb for lower, upper in zip(groups, groups[1:])]
    target = _saturated(groups) + math.log(STEP_CHANCE)
    low, high = 1e-6 * min(gaps), 10 * (groups[-1].input_lsb - groups[0].input_lsb)
    if _best_mean(groups, high)[1] > target:
        raise NoiseError("no bound of sigma within ten times the span of the levels")
    for _ in range(SEARCH_STEPS):
        middle = math.sqrt(low * high)
        if _best_mean(groups, middle)[1] > target:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    return high, _best_mean(groups, high)[0]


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
            density, p = _probit(a + b * x)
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


# ERRORS

def _probit(z):
    """The normal density and the clamped probability of high at z."""
    density = math.exp(-z * z / 2) / math.sqrt(2 * math.pi)
    return density, min(max(0.5 * math.erfc(-z / math.sqrt(2)), 1e-300), 1 - 1e-16)


def information(groups, sigma, mean):
    """Expected information of the levels about (mean, sigma), summed over their decisions."""
    matrix = [[0.0, 0.0], [0.0, 0.0]]
    for group in groups:
        z = (group.input_lsb - mean) / sigma
        density, p = _probit(z)
        weight = group.decisions * density ** 2 / (p * (1 - p))
        gradient = (1 / sigma, z / sigma)
        for row in range(2):
            for column in range(2):
                matrix[row][column] += weight * gradient[row] * gradient[column]
    return matrix


def fit_error(groups, sigma, mean):
    """Standard error of sigma that the binomial spread alone gives, mean fitted alongside."""
    matrix = information(groups, sigma, mean)
    determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
    if determinant <= 0:
        raise NoiseError("the levels do not determine sigma")
    return math.sqrt(matrix[0][0] / determinant)


def batch_error(batches, sigma, mean):
    """Batch-means error of sigma from the spread of the fit's score summed over each batch.

    Each batch's score at the fit over all decisions stands in for its own estimate, which a
    short batch may not have, and the spread of the scores through the information gives the
    error (the sandwich form of batch means)."""
    if len(batches) < 2:
        raise NoiseError("a batch-means error needs two transients or more")
    matrix = information([group for batch in batches for group in batch], sigma, mean)
    determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
    if determinant <= 0:
        raise NoiseError("the levels do not determine sigma")
    inverse = [[matrix[1][1] / determinant, -matrix[0][1] / determinant],
               [-matrix[1][0] / determinant, matrix[0][0] / determinant]]
    scores = []
    for batch in batches:
        score = [0.0, 0.0]
        for group in batch:
            z = (group.input_lsb - mean) / sigma
            density, p = _probit(z)
            weight = density * (group.high - group.decisions * p) / (p * (1 - p))
            score[0] += weight / sigma
            score[1] += weight * z / sigma
        scores.append(score)

    # about their mean, which is zero at the fit and not at a step's bound
    average = [sum(score[index] for score in scores) / len(scores) for index in range(2)]
    spread = [[sum((score[row] - average[row]) * (score[column] - average[column]) for score in scores)
               * len(scores) / (len(scores) - 1) for column in range(2)] for row in range(2)]
    variance = sum(inverse[1][row] * spread[row][column] * inverse[column][1]
                   for row in range(2) for column in range(2))
    return math.sqrt(variance)


# RUN LOG

def read_figures(path):
    try:
        return read_log(path, FIGURES)
    except FigureError as error:
        raise NoiseError(str(error)) from None


def check_amplitudes(figures):
    """The deck's trnoise amplitudes must follow from its .noise density by the formulas above."""
    if figures["white_density"] <= 0 or figures["flicker_k"] < 0 or figures["noise_step"] <= 0:
        raise NoiseError("the .noise fit gave a density that is not positive")
    expected = {
        "white_amplitude": white_amplitude(figures["white_density"], figures["noise_step"]),
        "flicker_amplitude": flicker_amplitude(figures["flicker_k"]) * figures["flicker_scale"],
    }
    for name, value in expected.items():
        if abs(figures[name] - value) > AMPLITUDE_TOLERANCE * abs(value):
            raise NoiseError(f"{name} is {figures[name]:.6g}, the density gives {value:.6g}")


def predicted_sigma(figures):
    """The deck's predicted sigma in LSB: the white density over twice the integration time, in
    which half the pair current lifts the integration capacitance to take-over, with the 1/f part
    from the CDS frequency to the integration's bandwidth, times the bench's ratio to that figure."""
    for name in ("pair_current", "integration_capacitance", "takeover_level", "cds_frequency",
                 "prediction_ratio", "supply"):
        if figures[name] <= 0:
            raise NoiseError(f"{name} = {figures[name]:g} is not positive")
    integration_time = 2 * figures["integration_capacitance"] * figures["takeover_level"] / figures["pair_current"]
    bandwidth = 1 / (2 * integration_time)
    if bandwidth <= figures["cds_frequency"]:
        raise NoiseError(f"the integration's bandwidth of {bandwidth:.3g} Hz lies below the CDS frequency")
    variance = figures["white_density"] * bandwidth + figures["flicker_k"] * math.log(bandwidth / figures["cds_frequency"])
    lsb = 2 * figures["supply"] / 4096
    return figures["prediction_ratio"] * math.sqrt(variance) / lsb


def check_prediction(figures):
    expected = predicted_sigma(figures)
    if abs(figures["predicted_lsb"] - expected) > AMPLITUDE_TOLERANCE * expected:
        raise NoiseError(f"predicted_lsb is {figures['predicted_lsb']:.6g}, the density gives {expected:.6g}")


def offset_found(figures):
    """The levels are centred on the offset, so an offset at the end of its search is no centre; the
    deck then takes no decisions."""
    return abs(figures["offset_lsb"]) < OFFSET_RANGE * figures["offset_limit_lsb"]


def check_levels(decisions, figures):
    """Decision j of transient b sits at MULTIPLES[(b + j) mod 6] predicted sigmas from the offset."""
    chunk = len(MULTIPLES)
    if figures["chunk"] != chunk:
        raise NoiseError(f"chunk = {figures['chunk']:g}, the levels ask for transients of {chunk}")
    for batch in transients(decisions):
        for slot, decision in enumerate(batch):
            multiple = (decision.level - figures["offset_lsb"]) / figures["predicted_lsb"]
            expected = MULTIPLES[(decision.transient + slot) % chunk]
            if abs(multiple - expected) > LEVEL_TOLERANCE:
                raise NoiseError(f"decision {slot} of transient {decision.transient} sits at {multiple:.4f} "
                                 f"predicted sigmas, not {expected:g}")


def measure(folder):
    folder = Path(folder)
    figures = read_figures(folder / LOG)
    check_amplitudes(figures)
    check_prediction(figures)
    decisions = read_decisions(folder / DECISIONS)
    if not offset_found(figures):
        if figures["stopped_early"] != 1 or decisions:
            raise NoiseError(f"offset of {figures['offset_lsb']:.3g} LSB is at the end of the search, "
                             f"+-{figures['offset_limit_lsb']:.3g} LSB, and the run did not stop there")
        return Result(Fit(NO_TRANSITION_LSB, figures["offset_lsb"], "none"), None, None, 0, 0, 0, True)
    if not decisions:
        raise NoiseError(f"{DECISIONS} holds no decisions")

    check_levels(decisions, figures)
    stopped = check_count(decisions, figures)
    groups = levels(decisions)
    batches = transients(decisions)
    unresolved = sum(1 for decision in decisions if not decision.resolved)
    if stopped:
        middle = (groups[-1].input_lsb + groups[0].input_lsb) / 2
        return Result(Fit(NO_TRANSITION_LSB, middle, "none"), None, None, unresolved, len(groups), len(batches), True)

    result = fit(groups)
    if result.kind != "fit":
        return Result(result, None, None, unresolved, len(groups), len(batches), False)
    batch_levels = [levels(batch) for batch in batches]
    return Result(result, batch_error(batch_levels, result.sigma_lsb, result.mean_lsb),
                  fit_error(groups, result.sigma_lsb, result.mean_lsb), unresolved, len(groups), len(batches), False)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = measure(folder)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"input_lsb = {result.fit.sigma_lsb:.4f}")
    if result.batch_error_lsb is not None:
        print(f"input_error_lsb = {result.batch_error_lsb:.4f}")
        print(f"fit_error_lsb = {result.fit_error_lsb:.4f}")
    print(f"fit_mean_lsb = {result.fit.mean_lsb:.4f}")
    print(f"unresolved = {result.unresolved}")
    print(f"levels = {result.levels}")
    print(f"transients = {result.transients}")
    if result.stopped_early and result.levels == 0:
        print(f"note: the offset search found no balance and the run stopped before its decisions; "
              f"sigma is the fixed {NO_TRANSITION_LSB:g} LSB")
    elif result.stopped_early:
        print(f"note: the run stopped early, its last decisions missed the window; sigma is the fixed "
              f"{NO_TRANSITION_LSB:g} LSB")
    elif result.fit.kind == "none":
        print(f"note: no rising transition across the levels; sigma is the fixed {NO_TRANSITION_LSB:g} LSB")
    elif result.fit.kind == "bound":
        print("note: the curve has no finite fit; sigma is its upper 95 % bound")
    return 0


if __name__ == "__main__":
    sys.exit(main())
