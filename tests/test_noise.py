import math
import os
import re
import statistics
import subprocess
import tomllib
from pathlib import Path

import pytest

from mobile_bridge.check.noise import CheckError, Point, judge, points, report, white_deck
from mobile_bridge.kit import load_kit
from mobile_bridge.measure import noise, noise_model
from mobile_bridge.measure.noise import Level, NoiseError
from mobile_bridge.measure.symmetry import SCALE
from mobile_bridge.sizing.block import size_block
from mobile_bridge.sizing.comparator import TAKEOVER_LEVEL
from mobile_bridge.spec import load_spec

ROOT = Path(__file__).parents[1]
DECK = ROOT / "benches" / "noise.sp"
NORMAL = statistics.NormalDist()

# The figures of a signoff sim run of the deck on the schematic at tt
LOG = """\
Circuit: * comparator noise
white_density = 6.21816E-18
flicker_k = 5.46644E-11
fit_error_10mhz = -3.57595E-06
white_amplitude = 5.57591E-05
flicker_amplitude = 9.26643E-06
noise_step = 5E-10
flicker_scale = 1
pair_current = 0.000792661
integration_capacitance = 4.938E-13
takeover_level = 0.47
cds_frequency = 100000
prediction_ratio = 0.8
supply = 1.2
predicted_lsb = 0.104018
offset_lsb = -0.15
offset_limit_lsb = 34.1333
decisions = 24
chunk = 6
stop_count = 12
stopped_early = 0
"""
OFFSET, PREDICTED = -0.15, 0.104018


def row_limit():
    limits = tomllib.loads((ROOT / "signoff" / "cdc.limits.toml").read_text())
    return next(row for row in limits["spec"] if row["name"] == "noise")["max"]


def gaussian_levels(sigma, mean=0.0, count=100000, spacing=0.1):
    """Levels whose counts follow a Gaussian S-curve exactly, to the nearest decision."""
    groups = []
    for index in range(21):
        x = (index - 10) * spacing
        share = 0.5 * math.erfc(-(x - mean) / (sigma * math.sqrt(2)))
        groups.append(Level(x, count, round(count * share)))
    return groups


def placed(multiple, predicted=PREDICTED, offset=OFFSET):
    return offset + multiple * predicted


def decision_lines(count=24, resolved=lambda k: True, high=None, predicted=PREDICTED, offset=OFFSET):
    """Decisions in the deck's order, by default high above the offset."""
    lines = []
    for k in range(count):
        transient, slot = divmod(k, 6)
        level = placed(noise.MULTIPLES[(transient + slot) % 6], predicted, offset)
        answer = level > offset if high is None else high(k, level)
        lines.append(f"{k} {transient} {level:.6f} {int(resolved(k))} {int(answer)}")
    return lines


def write_run(folder, log=LOG, lines=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    if lines is None:
        lines = decision_lines()
    (folder / "decisions.txt").write_text("".join(line + "\n" for line in lines))
    return folder


def figure(name, value, log=LOG):
    return re.sub(rf"^{name} = .*$", f"{name} = {value}", log, flags=re.M)


def decision(level, resolved, high, transient=0):
    return noise.Decision(transient, level, resolved, high)


# PROBIT FIT

def test_three_levels_by_hand():
    # Phi(-2) = 0.02275 and Phi(2) = 0.97725: sigma 0.5 LSB about zero
    groups = [Level(-1.0, 100000, 2275), Level(0.0, 100000, 50000), Level(1.0, 100000, 97725)]
    result = noise.fit(groups)
    assert result.sigma_lsb == pytest.approx(0.5, rel=1e-3)
    assert result.mean_lsb == pytest.approx(0.0, abs=1e-3)
    assert result.kind == "fit"


@pytest.mark.parametrize("sigma, mean", [(0.05, 0.0), (0.19, -0.12), (0.5, 0.3)])
def test_known_gaussian(sigma, mean):
    result = noise.fit(gaussian_levels(sigma, mean))
    assert result.sigma_lsb == pytest.approx(sigma, rel=2e-3)
    assert result.mean_lsb == pytest.approx(mean, abs=2e-3)


def test_just_past_the_row():
    assert noise.fit(gaussian_levels(0.305)).sigma_lsb > 0.3
    assert noise.fit(gaussian_levels(0.295)).sigma_lsb < 0.3


@pytest.mark.parametrize("spacing", [0.004, 0.1])
def test_flat_curve_gives_the_fixed_figure(spacing):
    # wherever the levels sit, narrow or wide
    for high in (0, 95):
        result = noise.fit([Level((index - 10) * spacing, 95, high) for index in range(21)])
        assert result.sigma_lsb == noise.NO_TRANSITION_LSB
        assert result.kind == "none"
    assert noise.NO_TRANSITION_LSB > row_limit()


def test_falling_curve_gives_the_fixed_figure():
    clean = [Level((index - 10) * 0.1, 95, 95 if index < 10 else 0) for index in range(21)]
    noisy = [Level(level.input_lsb, 95, 95 - high) for level, high in
             zip(clean, [level.high for level in gaussian_levels(0.3, count=95)])]
    for groups in (clean, noisy):
        result = noise.fit(groups)
        assert result.sigma_lsb == noise.NO_TRANSITION_LSB
        assert result.kind == "none"


def test_clean_step_gives_its_binomial_bound():
    # Levels at +-0.1 LSB, ten decisions each, all right. About a mean of zero a step as clean has
    # the chance Phi(0.1 / sigma)^20, which is 5 % at sigma = 0.1 / Phi^-1(0.05^(1/20)) = 0.09222.
    groups = [Level(-0.1, 10, 0), Level(0.1, 10, 10)]
    result = noise.fit(groups)
    assert result.kind == "bound"
    assert result.sigma_lsb == pytest.approx(0.1 / NORMAL.inv_cdf(0.05 ** (1 / 20)), rel=1e-4)
    assert result.sigma_lsb == pytest.approx(0.09222, rel=1e-3)
    assert result.mean_lsb == pytest.approx(0.0, abs=1e-6)


def test_step_through_one_level_gives_its_bound():
    # A middle level of ten decisions, five high, between two clean ones: at a mean of zero the middle
    # level keeps its best share whatever sigma is, so the bound is that of a clean step of twenty
    # decisions a side, 0.1 / Phi^-1(0.05^(1/40)).
    groups = [Level(-0.1, 20, 0), Level(0.0, 10, 5), Level(0.1, 20, 20)]
    result = noise.fit(groups)
    assert result.kind == "bound"
    assert result.sigma_lsb == pytest.approx(0.1 / NORMAL.inv_cdf(0.05 ** (1 / 40)), rel=1e-4)
    assert result.mean_lsb == pytest.approx(0.0, abs=1e-6)
    falling = noise.fit([Level(group.input_lsb, group.decisions, group.decisions - group.high) for group in groups])
    assert falling.kind == "none"


def test_one_wrong_answer_has_a_finite_fit():
    groups = [Level(-0.1, 20, 1), Level(0.0, 10, 5), Level(0.1, 20, 20)]
    assert noise.fit(groups).kind == "fit"


def test_one_level_is_refused():
    with pytest.raises(NoiseError, match="two levels"):
        noise.fit([Level(0.0, 10, 5)])


# LEVEL PLACEMENT

def test_levels_by_hand():
    # offset -0.15 LSB, prediction 0.1 LSB: 0.8, 1.2 and 1.6 sigmas either side
    levels = sorted(placed(multiple, 0.1) for multiple in noise.MULTIPLES)
    assert levels == pytest.approx([-0.31, -0.27, -0.23, -0.07, -0.03, 0.01])
    # transient 1 starts at the second place of the deck's order
    assert [float(line.split()[2]) for line in decision_lines(count=12, predicted=0.1)[6:]] == \
        pytest.approx([-0.23, -0.03, -0.31, -0.07, -0.27, 0.01])


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0])
def test_prediction_off_the_truth(ratio):
    # Expected counts of 1000 decisions a level about a true sigma of 0.1 LSB at -0.15 LSB: the fit
    # finds the truth with the prediction at half and at twice it.
    groups = []
    for multiple in sorted(noise.MULTIPLES):
        level = placed(multiple, 0.1 * ratio)
        groups.append(Level(level, 1000, round(1000 * NORMAL.cdf((level - OFFSET) / 0.1))))
    result = noise.fit(groups)
    assert result.kind == "fit"
    assert result.sigma_lsb == pytest.approx(0.1, rel=0.01)
    assert result.mean_lsb == pytest.approx(OFFSET, abs=1e-3)


def test_clean_step_at_twice_the_truth():
    # Levels at 1.6, 2.4 and 3.2 true sigmas of 0.1 LSB, 42 decisions each, all right: the bound is the
    # sigma at which prod Phi(x / sigma)^42 over the six levels is 5 %, found here by bisection.
    groups = [Level(placed(multiple, 0.2), 42, 42 if multiple > 0 else 0) for multiple in sorted(noise.MULTIPLES)]
    low, high = 0.01, 1.0
    for _ in range(100):
        sigma = (low + high) / 2
        chance = math.prod(NORMAL.cdf(abs(multiple) * 0.2 / sigma) ** 42 for multiple in noise.MULTIPLES)
        low, high = (sigma, high) if chance > 0.05 else (low, sigma)
    result = noise.fit(groups)
    assert result.kind == "bound"
    assert result.sigma_lsb == pytest.approx(low, rel=1e-4)
    assert 0.08 < result.sigma_lsb < 0.1


def test_dead_comparator_fails_the_row():
    # predicted at 0.05 LSB, all decisions low whatever the level, or all late
    for high, resolved in ((lambda k, level: False, lambda k: True), (None, lambda k: False)):
        groups = noise.levels([decision(placed(multiple, 0.05), resolved(0),
                                        high(0, 0) if high else multiple > 0) for multiple in noise.MULTIPLES * 7])
        assert noise.fit(groups).sigma_lsb > row_limit()


# DECISIONS

@pytest.mark.parametrize("level, high, counted", [(0.3, True, True), (0.3, False, False), (-0.3, True, True),
                                                  (-0.3, False, False)])
def test_resolved_decision_counts_as_taken(level, high, counted):
    assert noise.outcome(level, True, high) is counted


@pytest.mark.parametrize("level, counted", [(0.1, False), (-0.1, True), (0.0, False)])
def test_unresolved_decision_counts_as_wrong(level, counted):
    for high in (True, False):
        assert noise.outcome(level, False, high) is counted


def test_unresolved_decisions_flatten_the_curve():
    decisions = [decision((k % 21 - 10) * 0.1, False, k % 21 > 10) for k in range(2000)]
    result = noise.fit(noise.levels(decisions))
    assert result.sigma_lsb == noise.NO_TRANSITION_LSB


def test_levels_are_grouped_and_sorted():
    decisions = [decision(0.1, True, True), decision(-0.1, True, False), decision(0.1, False, True),
                 decision(0.1, True, False)]
    assert noise.levels(decisions) == [Level(-0.1, 1, 0), Level(0.1, 3, 1)]


def test_transients_are_split_in_order():
    decisions = [decision(0.0, True, True, transient) for transient in (0, 0, 1, 1, 1, 2)]
    assert [len(batch) for batch in noise.transients(decisions)] == [2, 3, 1]


# ERRORS

def test_batch_means_error_by_hand():
    # Two batches at mean +- 0.1 LSB, 100 decisions a level: 20 and 12 high at -0.1, mirrored at
    # +0.1. The fit over both has P = 0.16 at -0.1, so z = -0.99446 and sigma = 0.100557. By
    # symmetry the mean's score is zero, and the error of sigma is that of 0.1 / z(p) with p the
    # batches' mean share: |d sigma / dp| |p1 - p2| / 2 = 0.1 / (z^2 phi(z)) x 0.08 / 2 = 0.016624.
    first = [Level(-0.1, 100, 20), Level(0.1, 100, 80)]
    second = [Level(-0.1, 100, 12), Level(0.1, 100, 88)]
    result = noise.fit([Level(-0.1, 200, 32), Level(0.1, 200, 168)])
    assert result.sigma_lsb == pytest.approx(0.100557, rel=1e-4)
    for batches in ([first, second], [second, first]):
        assert noise.batch_error(batches, result.sigma_lsb, result.mean_lsb) == pytest.approx(0.016624, rel=1e-3)


def test_batch_means_error_of_alike_batches_is_zero():
    batch = [Level(-0.1, 100, 16), Level(0.1, 100, 84)]
    result = noise.fit([Level(-0.1, 300, 48), Level(0.1, 300, 252)])
    assert noise.batch_error([batch, batch, batch], result.sigma_lsb, result.mean_lsb) == pytest.approx(0, abs=1e-9)


def test_batch_means_error_needs_two_transients():
    with pytest.raises(NoiseError, match="two transients"):
        noise.batch_error([[Level(-0.1, 100, 16), Level(0.1, 100, 84)]], 0.1, 0.0)


def test_fit_error_by_hand():
    # Levels at mean +- sigma, 1000 decisions each: each carries phi(1)^2 / (Phi(1) Phi(-1)) = 0.43851
    # of information a decision about z, so sigma's error is sigma / sqrt(2 x 0.43851 x 1000).
    groups = [Level(-0.1, 1000, 159), Level(0.1, 1000, 841)]
    assert noise.fit_error(groups, 0.1, 0.0) == pytest.approx(0.1 / math.sqrt(877.02), rel=1e-3)


def test_fit_error_shrinks_with_the_decisions():
    few = noise.fit_error([Level(-0.1, 100, 16), Level(0.1, 100, 84)], 0.1, 0.0)
    many = noise.fit_error([Level(-0.1, 400, 64), Level(0.1, 400, 336)], 0.1, 0.0)
    assert few / many == pytest.approx(2.0)


def test_fit_error_needs_a_slope():
    with pytest.raises(NoiseError, match="do not determine"):
        noise.fit_error([Level(0.2, 100, 50), Level(0.2, 100, 50)], 0.1, 0.2)


# SHORT FORM MODEL

def test_short_form_reads_within_a_fifth():
    # 2000 synthetic runs of 252 decisions at the row's 0.3 LSB, with the prediction right and 15 %
    # low, and 180 decisions, just past the bound
    assert noise_model.share_within(0.3, 0.3, 252) >= 0.95
    assert noise_model.share_within(0.3, 0.255, 252) >= 0.95
    assert noise_model.share_within(0.3, 0.3, 180) < 0.95


def test_batch_means_error_sees_the_offsets():
    # With a third of the variance drawn once a transient, the printed error follows the spread of
    # the runs' sigmas, where the binomial error alone would read low.
    results = noise_model.readings(0.1, 0.1, 252, runs=400, offset_share=1 / 3)
    sigmas = [sigma for sigma, _ in results]
    errors = [error for _, error in results if error is not None]
    assert statistics.median(errors) == pytest.approx(statistics.pstdev(sigmas), rel=0.15)


def test_model_draws_the_decks_levels():
    taken = noise_model.synthetic_run(noise_model.random.Random(1), 0.1, 0.1, 12)
    assert [decision.level for decision in taken[6:]] == pytest.approx(
        [0.1 * noise.MULTIPLES[(1 + slot) % 6] for slot in range(6)])
    with pytest.raises(ValueError):
        noise_model.synthetic_run(noise_model.random.Random(1), 0.1, 0.1, 10)


# PREDICTED SIGMA

def test_predicted_sigma_by_hand(tmp_path):
    # T = 2 x 493.8 fF x 0.47 V / 792.661 uA = 0.5856 ns, bandwidth 1 / 2T = 853.8 MHz:
    # 6.21816e-18 x 853.8e6 + 5.46644e-11 x ln(8538) = 5.3090e-9 + 4.948e-10 V2, 76.18 uV,
    # x 0.8 / 585.94 uV = 0.10402 LSB
    figures = noise.read_figures(write_run(tmp_path) / "run.log")
    assert noise.predicted_sigma(figures) == pytest.approx(0.10402, rel=2e-4)


@pytest.mark.parametrize("name", ["white_density", "flicker_k", "pair_current", "predicted_lsb"])
def test_prediction_needs_its_figures(tmp_path, name):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(NoiseError, match=name):
        noise.measure(write_run(tmp_path, log=log))


@pytest.mark.parametrize("name, value", [("white_density", "6.2I816E-18"), ("flicker_k", "5.46644E-1l"),
                                         ("pair_current", "0..000792661")])
def test_garbled_density_fails(tmp_path, name, value):
    with pytest.raises(NoiseError, match="not a number"):
        noise.measure(write_run(tmp_path, log=figure(name, value)))


@pytest.mark.parametrize("inside, outside", [("0.103935", "0.10391"), ("0.104100", "0.10413")])
def test_prediction_off_the_density(tmp_path, inside, outside):
    # within 0.1 % of 0.104018 passes, just past it fails
    lines = decision_lines(predicted=float(inside))
    assert noise.measure(write_run(tmp_path / "inside", log=figure("predicted_lsb", inside), lines=lines)).levels == 6
    lines = decision_lines(predicted=float(outside))
    with pytest.raises(NoiseError, match="predicted_lsb"):
        noise.measure(write_run(tmp_path / "outside", log=figure("predicted_lsb", outside), lines=lines))


def test_prediction_needs_a_bandwidth_above_the_cds_frequency(tmp_path):
    # the bandwidth is I / (4 C Vto), I / 0.9283 pF V: 100 nA gives 107.7 kHz, 90 nA 96.9 kHz
    figures = noise.read_figures(write_run(tmp_path) / "run.log")
    assert noise.predicted_sigma(dict(figures, pair_current=100e-9)) > 0
    with pytest.raises(NoiseError, match="below the CDS frequency"):
        noise.predicted_sigma(dict(figures, pair_current=90e-9))


def test_prediction_needs_a_current(tmp_path):
    with pytest.raises(NoiseError, match="pair_current"):
        noise.measure(write_run(tmp_path, log=figure("pair_current", "-0.000792661")))


# RUN FOLDERS

def test_measure_a_clean_run(tmp_path):
    result = noise.measure(write_run(tmp_path))
    assert result.fit.kind == "bound"
    assert result.fit.sigma_lsb < 0.1
    assert result.batch_error_lsb is None
    assert result.unresolved == 0
    assert result.levels == 6
    assert result.transients == 4
    assert not result.stopped_early


def test_measure_gives_both_errors(tmp_path):
    # one wrong answer at each inner level, in different transients
    def answer(k, level):
        inner = k // 6 == 0 and abs(level - placed(-0.8)) < 1e-6 or k // 6 == 1 and abs(level - placed(0.8)) < 1e-6
        return (level > OFFSET) != inner
    result = noise.measure(write_run(tmp_path, lines=decision_lines(high=answer)))
    assert result.fit.kind == "fit"
    assert result.batch_error_lsb is not None
    assert result.fit_error_lsb > 0


def test_missing_decisions(tmp_path):
    folder = write_run(tmp_path)
    (folder / "decisions.txt").unlink()
    with pytest.raises(NoiseError, match="cannot read"):
        noise.measure(folder)


def test_missing_log(tmp_path):
    folder = write_run(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(NoiseError, match="cannot read"):
        noise.measure(folder)


@pytest.mark.parametrize("line", ["3 0 0.1 1", "3 0 0.1 1 1 7", "3 0 abc 1 0", "3 0 0.1 2 0", "4 0 0.1 1 0",
                                  "3 0 nan 1 0", "3 2 0.1 1 0", "3 x 0.1 1 0"])
def test_garbled_decision(tmp_path, line):
    lines = decision_lines()
    lines[3] = line
    with pytest.raises(NoiseError, match="line 4"):
        noise.measure(write_run(tmp_path, lines=lines))


def test_empty_decisions(tmp_path):
    with pytest.raises(NoiseError, match="no decisions"):
        noise.measure(write_run(tmp_path, lines=[]))


def test_decision_count_must_match(tmp_path):
    with pytest.raises(NoiseError, match="18 decisions"):
        noise.measure(write_run(tmp_path, lines=decision_lines(18)))


def test_transient_must_hold_a_chunk(tmp_path):
    lines = []
    for k in range(23):
        transient, slot = (0, k) if k < 5 else (1 + (k - 5) // 6, (k - 5) % 6)
        lines.append(f"{k} {transient} {placed(noise.MULTIPLES[(transient + slot) % 6]):.6f} 1 1")
    with pytest.raises(NoiseError, match="transient 0 holds 5"):
        noise.measure(write_run(tmp_path, lines=lines))


@pytest.mark.parametrize("index, value", [(4, 0.0), (7, placed(1.6))])
def test_level_off_its_place(tmp_path, index, value):
    # a level moved, and transient 1 not rotated
    lines = decision_lines()
    fields = lines[index].split()
    fields[2] = f"{value:.6f}"
    lines[index] = " ".join(fields)
    with pytest.raises(NoiseError, match=f"transient {index // 6}"):
        noise.measure(write_run(tmp_path, lines=lines))


def test_levels_need_transients_of_six(tmp_path):
    with pytest.raises(NoiseError, match="chunk"):
        noise.measure(write_run(tmp_path, log=figure("chunk", "12")))


# EARLY STOP

STOPPED = figure("stopped_early", "1", figure("decisions", "36"))


def test_early_stop_at_its_count(tmp_path):
    lines = decision_lines(count=18, resolved=lambda k: k < 6)
    result = noise.measure(write_run(tmp_path, log=STOPPED, lines=lines))
    assert result.stopped_early
    assert result.fit.sigma_lsb == noise.NO_TRANSITION_LSB
    assert result.batch_error_lsb is None


def test_early_stop_one_short_of_its_count(tmp_path):
    lines = decision_lines(count=18, resolved=lambda k: k < 7)
    with pytest.raises(NoiseError, match="11 missed decisions in a row, fewer than 12"):
        noise.measure(write_run(tmp_path, log=STOPPED, lines=lines))


def test_early_stop_needs_a_whole_transient(tmp_path):
    lines = decision_lines(count=16, resolved=lambda k: k < 2)
    with pytest.raises(NoiseError, match="says it stopped early"):
        noise.measure(write_run(tmp_path, log=STOPPED, lines=lines))


def test_run_that_went_on_past_its_stop(tmp_path):
    lines = decision_lines(count=24, resolved=lambda k: k >= 12)
    with pytest.raises(NoiseError, match="went on after transient 1"):
        noise.measure(write_run(tmp_path, lines=lines))


def test_run_one_short_of_its_stop_goes_on(tmp_path):
    lines = decision_lines(count=24, resolved=lambda k: k == 0 or k >= 12)
    result = noise.measure(write_run(tmp_path, lines=lines))
    assert not result.stopped_early
    assert result.unresolved == 11


def test_early_stop_is_a_flag(tmp_path):
    with pytest.raises(NoiseError, match="not a run's"):
        noise.measure(write_run(tmp_path, log=figure("stopped_early", "2")))


def test_dead_comparator_run_fails_the_row(tmp_path, capsys):
    # predicted at 0.05 LSB; no decision resolves, and the run stops after two transients
    ratio = 0.8 * 0.05 / PREDICTED
    log = figure("prediction_ratio", f"{ratio:.9f}", figure("predicted_lsb", "0.05", STOPPED))
    lines = decision_lines(count=12, resolved=lambda k: False, predicted=0.05)
    assert noise.main([str(write_run(tmp_path, log=log, lines=lines))]) == 0
    output = capsys.readouterr().out
    assert f"input_lsb = {noise.NO_TRANSITION_LSB:.4f}" in output
    assert noise.NO_TRANSITION_LSB > row_limit()
    assert "stopped early" in output
    assert "input_error_lsb" not in output


# OFFSET SEARCH

@pytest.mark.parametrize("offset", ["33.8", "-33.8"])
def test_no_balance_stops_the_run(tmp_path, offset, capsys):
    log = figure("offset_lsb", offset, STOPPED)
    result = noise.measure(write_run(tmp_path, log=log, lines=[]))
    assert result.stopped_early
    assert result.fit.sigma_lsb == noise.NO_TRANSITION_LSB
    assert noise.main([str(tmp_path)]) == 0
    assert "found no balance" in capsys.readouterr().out


@pytest.mark.parametrize("offset", ["33.8", "-33.8"])
def test_no_balance_must_stop_the_run(tmp_path, offset):
    with pytest.raises(NoiseError, match="end of the search"):
        noise.measure(write_run(tmp_path / "went_on", log=figure("offset_lsb", offset)))
    with pytest.raises(NoiseError, match="end of the search"):
        noise.measure(write_run(tmp_path / "decided", log=figure("offset_lsb", offset, STOPPED),
                                lines=decision_lines(count=12, resolved=lambda k: False)))


@pytest.mark.parametrize("offset", ["33.7", "-33.7"])
def test_offset_inside_its_search(tmp_path, offset):
    lines = decision_lines(offset=float(offset))
    assert noise.measure(write_run(tmp_path, log=figure("offset_lsb", offset), lines=lines)).fit.kind == "bound"


# LOG

@pytest.mark.parametrize("name", ["white_density", "white_amplitude", "flicker_scale", "decisions", "offset_lsb",
                                  "offset_limit_lsb", "chunk", "stop_count", "stopped_early", "supply"])
def test_missing_figure(tmp_path, name):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(NoiseError, match=name):
        noise.measure(write_run(tmp_path, log=log))


@pytest.mark.parametrize("old, new", [("noise_step = 5E-10", "noise_step = 5E-1O"),
                                      ("offset_lsb = -0.15", "offset_lsb = 1..2")])
def test_garbled_figure(tmp_path, old, new):
    with pytest.raises(NoiseError, match="not a number"):
        noise.measure(write_run(tmp_path, log=LOG.replace(old, new)))


def test_figure_that_is_not_finite(tmp_path):
    with pytest.raises(NoiseError, match="offset_lsb is not finite"):
        noise.measure(write_run(tmp_path, log=figure("offset_lsb", "nan")))


@pytest.mark.parametrize("name", ["chunk", "offset_lsb"])
def test_doubled_figure(tmp_path, name):
    line = next(line for line in LOG.splitlines() if line.startswith(name + " "))
    with pytest.raises(NoiseError, match=f"{name} printed twice"):
        noise.measure(write_run(tmp_path, log=LOG + line + "\n"))


def test_other_lines_of_the_log_are_passed_over(tmp_path):
    log = LOG + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nwhen_pulled = 1..2\nwhen_pulled = 1\n"
    assert noise.measure(write_run(tmp_path, log=log)).levels == 6


def test_a_garbled_fit_error_fails(tmp_path):
    with pytest.raises(NoiseError, match="fit_error_10mhz is not finite"):
        noise.measure(write_run(tmp_path, log=figure("fit_error_10mhz", "nan")))


@pytest.mark.parametrize("name, value", [("white_amplitude", "5.5815e-05"), ("flicker_amplitude", "9.276e-06")])
def test_amplitude_off_the_density(tmp_path, name, value):
    with pytest.raises(NoiseError, match=name):
        noise.measure(write_run(tmp_path, log=figure(name, value)))


def test_main_fails_without_a_run(tmp_path, capsys):
    assert noise.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_prints_the_figure(tmp_path, capsys):
    assert noise.main([str(write_run(tmp_path))]) == 0
    output = capsys.readouterr().out
    assert re.search(r"^input_lsb = 0\.0\d\d\d$", output, flags=re.M)
    assert "upper 95 % bound" in output
    assert "transients = 4" in output


# TRNOISE AMPLITUDES

def test_white_amplitude_by_hand():
    # 6.24e-17 V2/Hz split over two inputs, samples every 0.5 ns: sqrt(6.24e-17 / 2e-9)
    assert noise.white_amplitude(6.24e-17, 0.5e-9) == pytest.approx(1.766e-4, rel=1e-3)


def test_flicker_amplitude_by_hand():
    # K = 3.66e-10 V2, half of it on each input: sqrt(pi 1.83e-10)
    assert noise.flicker_amplitude(3.66e-10) == pytest.approx(2.398e-5, rel=1e-3)


def _window_means(values, width):
    means = []
    for start in range(0, len(values) - width, width):
        window = values[start:start + width + 1]
        means.append((sum(window) - (window[0] + window[-1]) / 2) / width)
    return means


@pytest.mark.usefixtures("ngspice")
def test_trnoise_carries_the_density(tmp_path):
    # Second simulation of the amplitudes: a trnoise source sized by the formulas, averaged over
    # windows of 20 samples. White noise of one-sided density S/2 on one input gives a window mean
    # of variance S / (4 T), less 0.467 step / T for the linear interpolation. 1/f noise of K/2 / f
    # gives a difference of neighbouring window means of variance 4 ln 2 K / 2 at any window.
    step, density, coefficient = 1e-9, 6.0e-17, 3.6e-10
    white = noise.white_amplitude(density, step)
    flicker = noise.flicker_amplitude(coefficient)
    (tmp_path / "density.sp").write_text(f"""* trnoise density
vwhite white 0 trnoise({white} {step} 0 0)
vflicker flicker 0 trnoise(0 {step} 1 {flicker})
rwhite white 0 1k
rflicker flicker 0 1k
.control
set rndseed=11
tran {step} 100u
linearize v(white) v(flicker)
wrdata samples.txt v(white) v(flicker)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "density.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in (tmp_path / "samples.txt").read_text().splitlines()]
    assert float(rows[1][0]) - float(rows[0][0]) == pytest.approx(step)

    width = 20
    means = _window_means([float(row[1]) for row in rows], width)
    average = sum(means) / len(means)
    variance = sum((value - average) ** 2 for value in means) / (len(means) - 1)
    window = width * step
    assert variance / (density / (4 * window) * (1 - 0.467 / width)) == pytest.approx(1.0, abs=0.12)

    means = _window_means([float(row[3]) for row in rows], width)
    differences = [means[index + 1] - means[index] for index in range(0, len(means) - 1, 2)]
    variance = sum(value * value for value in differences) / len(differences)
    assert variance / (4 * math.log(2) * coefficient / 2) == pytest.approx(1.0, abs=0.15)


# DECK AGAINST THE SIZING

def _parameter(name):
    match = re.search(rf"^\.param {name}=(\S+)$", DECK.read_text(), flags=re.M)
    assert match, f"no .param {name} in {DECK.name}"
    return match.group(1)


def _si(value):
    scale = {**SCALE, "k": 1e3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def test_deck_follows_the_sizing():
    comparator = size_block(load_spec(ROOT / "specs" / "cdc.toml"), load_kit()).comparator
    assert float(_parameter("share")) == pytest.approx(comparator.vcm / comparator.vdda, abs=5e-5)
    assert _parameter("window") == f"{comparator.window * 1e9:g}n"
    assert _si(_parameter("integration_capacitance")) == pytest.approx(comparator.integration_capacitance, rel=1e-3)
    assert float(_parameter("takeover_level")) == TAKEOVER_LEVEL


def test_deck_places_the_levels_of_the_post_script():
    places = re.findall(r"^let multiples\[(\d)\] = (\S+)$", DECK.read_text(), flags=re.M)
    assert [(int(index), float(value)) for index, value in places] == list(enumerate(noise.MULTIPLES))
    assert int(_parameter("chunk")) == len(noise.MULTIPLES)


def test_short_form_counts():
    chunk, stop_count = int(_parameter("chunk")), int(_parameter("stop_count"))
    assert stop_count == 2 * chunk
    for name in ("hot_decisions", "cool_decisions"):
        assert int(_parameter(name)) % chunk == 0
    assert int(_parameter("cool_decisions")) == 252
    assert int(_parameter("hot_decisions")) > int(_parameter("cool_decisions"))


@pytest.mark.usefixtures("ngspice")
def test_transients_of_six_hold_the_cds_band(tmp_path):
    # Second simulation of the low frequencies, with the 1/f part alone: each transient of six
    # decisions, 300 samples, draws a constant part from ngspice's generator. Its variance must hold
    # the band from the CDS frequency to 1 / T, K ln(1 / (T f)), which the transient itself can't;
    # 600 transients gave 5.7 K. Past 9 K the generator has changed and the bench would read high.
    step, coefficient, length = 0.5e-9, 1.0, 150e-9
    count = 600
    (tmp_path / "flicker.sp").write_text(f"""* 1/f generator over short transients
vflicker flicker 0 trnoise(0 {step} 1 {noise.flicker_amplitude(2 * coefficient)})
rflicker flicker 0 1k
.control
let runs = 0
while runs < {count}
  tran {step} {length}
  linearize v(flicker)
  wrdata run$&runs v(flicker)
  setplot const
  destroy all
  let runs = runs + 1
end
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "flicker.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    means = []
    for index in range(count):
        values = [float(line.split()[1]) for line in (tmp_path / f"run{index}").read_text().splitlines()]
        assert len(values) == round(length / step) + 1
        means.append(sum(values) / len(values))
    spread = statistics.pvariance(means) / coefficient
    band = math.log(1 / (length * float(_si(_parameter("cds_frequency")))))
    assert band < spread < 9


# NOISE EQUATION CHECK

def point(capacitance_ff, predicted_uv, simulated_uv):
    return Point(capacitance_ff * 1e-15, predicted_uv * 1e-6, simulated_uv * 1e-6)


def test_check_passes_on_the_equation():
    verdict = judge([point(600, 94.3, 94.3), point(300, 133.4, 133.4)])
    assert verdict.passed
    assert "noise equation confirmed" in report(verdict)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_check_fails_just_past_the_understatement(first, second):
    points = [point(600, 100.0, 110.5), point(300, 141.4, 156.3)]
    verdict = judge([points[first], points[second]])
    assert not verdict.passed
    assert len(verdict.failures) == 2
    points = [point(600, 100.0, 109.5), point(300, 141.4, 154.8)]
    assert judge([points[first], points[second]]).passed


def test_check_takes_an_overstatement():
    assert judge([point(600, 100.0, 70.0), point(300, 141.4, 99.0)]).passed


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_check_fails_a_wrong_scaling(first, second):
    # sqrt(2) = 1.414; 1.63 is 15.3 % over it and 1.20 is 15.1 % under it
    for small in (163.0, 120.0):
        points = [point(600, 100.0, 100.0), point(300, 141.4, small)]
        verdict = judge([points[first], points[second]])
        assert [failure for failure in verdict.failures if "grows" in failure]
    points = [point(600, 100.0, 100.0), point(300, 150.0, 162.0)]
    assert judge([points[first], points[second]]).passed


def test_check_needs_two_points():
    with pytest.raises(CheckError):
        judge([point(600, 94.3, 94.3)])


def test_white_deck_turns_the_flicker_off():
    spec = load_spec(ROOT / "specs" / "cdc.toml")
    corner = next(corner for corner in spec.corners if corner.name == "slow_hot")
    text = white_deck(DECK.read_text(), corner, "comparator.spice", 246.9e-15)
    assert ".param flicker_scale=0\n" in text
    assert ".param integration_capacitance=2.469e-13\n" in text
    assert ".param flicker_scale=1" not in text
    lines = text.splitlines()
    assert lines[0] == DECK.read_text().splitlines()[0]
    assert lines[1:6] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_wcs", ".temp 125",
                          ".param vdd=1.08", ".include comparator.spice"]
    with pytest.raises(CheckError, match="flicker_scale"):
        white_deck("* title\n.end\n", corner, "comparator.spice", 246.9e-15)
    with pytest.raises(CheckError, match="integration_capacitance"):
        white_deck("* title\n.param flicker_scale=1\n.end\n", corner, "comparator.spice", 246.9e-15)


def test_check_points_halve_the_capacitance():
    spec = load_spec(ROOT / "specs" / "cdc.toml")
    kit = load_kit()
    block = size_block(spec, kit)
    (sized, devices), (half, smaller) = points(spec, kit, block)
    assert sized == pytest.approx(block.comparator.integration_capacitance)
    assert half == pytest.approx(sized / 2, rel=0.01)
    assert smaller.integration_side < devices.integration_side
    assert smaller.tail_w == devices.tail_w
