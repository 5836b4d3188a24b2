import math
import random
import statistics
import sys

from . import noise

# Share of the variance that each transient draws as one offset for all its decisions. ngspice's 1/f
# generator gives a transient of six decisions a constant part of about 5.7 K, and K was 1.5 % of
# sigma squared by the full forms of 98d2a84; by those of d7eaee5 it is 1.7 to 2.1 %, a share of
# about 0.12, which moves the shares within 20 % by under 0.5 % (doc/comparator.md, Low frequency).
OFFSET_SHARE = 0.085

SEED = 26
RUNS = 2000
TOLERANCE = 0.2


def synthetic_run(generator, true_sigma, predicted, decisions, offset_share=OFFSET_SHARE, chunk=6):
    """Decisions of one short form on a comparator whose balance lies at zero.

    Each transient draws one offset, and each decision its own white part, so that together they
    hold true_sigma. The levels follow the deck's order and rotation."""
    if decisions % chunk:
        raise ValueError(f"{decisions} decisions do not fill transients of {chunk}")
    white = true_sigma * math.sqrt(1 - offset_share)
    spread = true_sigma * math.sqrt(offset_share)
    taken = []
    for transient in range(decisions // chunk):
        offset = generator.gauss(0, spread)
        for slot in range(chunk):
            level = noise.MULTIPLES[(slot + transient) % len(noise.MULTIPLES)] * predicted
            high = level + offset + generator.gauss(0, white) >= 0
            taken.append(noise.Decision(transient, level, True, high))
    return taken


def readings(true_sigma, predicted, decisions, runs=RUNS, seed=SEED, offset_share=OFFSET_SHARE):
    """The printed sigma and its batch-means error (None where there is none) of each run."""
    generator = random.Random(seed)
    results = []
    for _ in range(runs):
        taken = synthetic_run(generator, true_sigma, predicted, decisions, offset_share)
        groups = noise.levels(taken)
        fit = noise.fit(groups)
        error = None
        if fit.kind == "fit":
            error = noise.batch_error([noise.levels(batch) for batch in noise.transients(taken)],
                                      fit.sigma_lsb, fit.mean_lsb)
        results.append((fit.sigma_lsb, error))
    return results


def within(sigmas, true_sigma, tolerance=TOLERANCE):
    return sum(1 for sigma in sigmas if abs(sigma / true_sigma - 1) <= tolerance) / len(sigmas)


def share_within(true_sigma, predicted, decisions, runs=RUNS, seed=SEED, tolerance=TOLERANCE,
                 offset_share=OFFSET_SHARE):
    sigmas = [sigma for sigma, _ in readings(true_sigma, predicted, decisions, runs, seed, offset_share)]
    return within(sigmas, true_sigma, tolerance)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    true_sigma, decisions = float(argv[0]), int(argv[1])
    ratios = [float(value) for value in argv[2:]] or [1.0]
    print(f"{'prediction':>10} {'within 20 %':>12} {'median':>8} {'5th pct':>8} {'rms':>8} {'median error':>13}")
    for ratio in ratios:
        results = readings(true_sigma, ratio * true_sigma, decisions)
        sigmas = sorted(sigma for sigma, _ in results)
        errors = [error for _, error in results if error is not None]
        print(f"{ratio:10.2f} {within(sigmas, true_sigma):12.3f} {statistics.median(sigmas):8.4f} {sigmas[len(sigmas) // 20]:8.4f} "
              f"{statistics.pstdev(sigmas):8.4f} {statistics.median(errors) if errors else float('nan'):13.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
