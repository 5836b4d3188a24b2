import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from mobile_bridge.check.noise import CheckError, Point, judge, points, report, white_deck
from mobile_bridge.kit import load_kit
from mobile_bridge.measure import noise
from mobile_bridge.measure.noise import Level, NoiseError
from mobile_bridge.sizing.block import size_block
from mobile_bridge.spec import load_spec

ROOT = Path(__file__).parents[1]
DECK = ROOT / "benches" / "noise.sp"

LOG = """\
Circuit: * comparator noise
white_density = 6.23994E-17
flicker_k = 3.65745E-10
fit_error_10mhz = 5.30308E-05
white_amplitude = 0.000176634
flicker_amplitude = 2.39689E-05
noise_step = 5E-10
flicker_scale = 1
offset_lsb = -0.107176
offset_limit_lsb = 37.9259
decisions = 42
chunk = 21
stop_count = 42
stopped_early = 0
"""


def gaussian_levels(sigma, mean=0.0, count=100000, spacing=0.1):
    """Levels whose counts follow a Gaussian S-curve exactly, to the nearest decision."""
    groups = []
    for index in range(21):
        x = (index - 10) * spacing
        share = 0.5 * math.erfc(-(x - mean) / (sigma * math.sqrt(2)))
        groups.append(Level(x, count, round(count * share)))
    return groups


def decision_lines(count=42, chunk=21, resolved=lambda k: True, high=lambda k: k % 21 > 10):
    return [f"{k} {k // chunk} {(k % 21 - 10) * 0.1:.4f} {int(resolved(k))} {int(high(k))}" for k in range(count)]


def write_run(folder, log=LOG, lines=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    if lines is None:
        lines = decision_lines()
    (folder / "decisions.txt").write_text("".join(line + "\n" for line in lines))
    return folder


def decision(level, resolved, high, transient=0):
    return noise.Decision(transient, level, resolved, high)


# PROBIT FIT

def test_three_levels_by_hand():
    # Phi(-2) = 0.02275 and Phi(2) = 0.97725: sigma 0.5 LSB about zero
    groups = [Level(-1.0, 100000, 2275), Level(0.0, 100000, 50000), Level(1.0, 100000, 97725)]
    result = noise.fit(groups)
    assert result.sigma_lsb == pytest.approx(0.5, rel=1e-3)
    assert result.mean_lsb == pytest.approx(0.0, abs=1e-3)
    assert result.transition


@pytest.mark.parametrize("sigma, mean", [(0.05, 0.0), (0.19, -0.12), (0.5, 0.3)])
def test_known_gaussian(sigma, mean):
    result = noise.fit(gaussian_levels(sigma, mean))
    assert result.sigma_lsb == pytest.approx(sigma, rel=2e-3)
    assert result.mean_lsb == pytest.approx(mean, abs=2e-3)


def test_just_past_the_row():
    assert noise.fit(gaussian_levels(0.305)).sigma_lsb > 0.3
    assert noise.fit(gaussian_levels(0.295)).sigma_lsb < 0.3


def test_flat_curve_gives_the_span():
    for high in (0, 95):
        result = noise.fit([Level((index - 10) * 0.1, 95, high) for index in range(21)])
        assert result.sigma_lsb == pytest.approx(2.0)
        assert not result.transition


def test_falling_curve_gives_the_span():
    clean = [Level((index - 10) * 0.1, 95, 95 if index < 10 else 0) for index in range(21)]
    noisy = [Level(level.input_lsb, 95, 95 - high) for level, high in
             zip(clean, [level.high for level in gaussian_levels(0.3, count=95)])]
    for groups in (clean, noisy):
        result = noise.fit(groups)
        assert result.sigma_lsb == pytest.approx(2.0)
        assert not result.transition


def test_step_through_one_level_gives_the_spacing():
    # one level with both answers, all low below it and all high above: no finite fit
    groups = [Level((index - 10) * 0.04, 3, 0 if index < 8 else 1 if index == 8 else 3) for index in range(21)]
    result = noise.fit(groups)
    assert result.sigma_lsb == pytest.approx(0.04)
    assert result.mean_lsb == pytest.approx(-0.08)
    assert result.transition
    falling = noise.fit([Level(group.input_lsb, 3, 3 - group.high) for group in groups])
    assert not falling.transition


def test_clean_step_gives_the_spacing():
    groups = [Level((index - 10) * 0.1, 95, 0 if index < 12 else 95) for index in range(21)]
    result = noise.fit(groups)
    assert result.sigma_lsb == pytest.approx(0.1)
    assert result.mean_lsb == pytest.approx(0.15)


def test_one_level_is_refused():
    with pytest.raises(NoiseError, match="two levels"):
        noise.fit([Level(0.0, 10, 5)])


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
    assert result.sigma_lsb == pytest.approx(2.0)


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


def test_short_form_levels():
    # The deck's spacing against the best equal spacing of 21 levels at each sigma
    spacing = float(_parameter("spacing_lsb"))
    candidates = [0.005 + 0.0005 * index for index in range(200)]
    for sigma, allowance in ((0.07, 1.44), (0.1, 1.21), (0.13, 1.08), (0.17, 1.02), (0.2, 1.02), (0.25, 1.08),
                             (0.3, 1.19)):
        best = min(noise.spacing_error(candidate, sigma) for candidate in candidates)
        assert noise.spacing_error(spacing, sigma) < allowance * best
    limit = tomllib.loads((ROOT / "signoff" / "cdc.limits.toml").read_text())
    row = next(row for row in limit["spec"] if row["name"] == "noise")
    assert 20 * spacing > row["max"]


def test_short_form_counts():
    chunk, stop_count = int(_parameter("chunk")), int(_parameter("stop_count"))
    assert chunk % 21 == 0
    assert 21 <= stop_count <= chunk
    for name in ("hot_decisions", "cool_decisions"):
        assert int(_parameter(name)) % chunk == 0
    assert int(_parameter("hot_decisions")) > int(_parameter("cool_decisions"))


@pytest.mark.parametrize("name, sigmas, decisions", [("hot_decisions", (0.13, 0.15), 1000),
                                                     ("cool_decisions", (0.07, 0.1), 300)])
def test_short_form_matches_the_planned_error(name, sigmas, decisions):
    # The short form against the plan's counts on levels 0.1 LSB apart, within 8 %
    spacing, count = float(_parameter("spacing_lsb")), int(_parameter(name))
    for sigma in sigmas:
        short = noise.spacing_error(spacing, sigma) / math.sqrt(count)
        planned = noise.spacing_error(0.1, sigma) / math.sqrt(decisions)
        assert short < 1.08 * planned


# RUN FOLDERS

def test_measure_a_clean_run(tmp_path):
    result = noise.measure(write_run(tmp_path))
    assert result.fit.sigma_lsb == pytest.approx(0.1)
    assert result.batch_error_lsb == pytest.approx(0.0)
    assert result.unresolved == 0
    assert result.levels == 21
    assert result.transients == 2
    assert not result.stopped_early


def test_measure_gives_the_batch_means_error(tmp_path):
    # Two transients of 2100 decisions with sigmas of 0.1 and 0.2 LSB: the error is half their spread
    lines = []
    for transient, sigma in enumerate((0.1, 0.2)):
        for group in gaussian_levels(sigma, count=100):
            for index in range(group.decisions):
                lines.append(f"{len(lines)} {transient} {group.input_lsb:.4f} 1 {int(index < group.high)}")
    log = LOG.replace("decisions = 42", "decisions = 4200").replace("chunk = 21", "chunk = 2100")
    result = noise.measure(write_run(tmp_path, log=log, lines=lines))
    # about half the spread of the two transients' own sigmas, as batch means of two estimates give
    assert result.batch_error_lsb == pytest.approx(0.05, rel=0.15)
    assert result.batch_error_lsb > 3 * result.fit_error_lsb
    assert 0.1 < result.fit.sigma_lsb < 0.2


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
        noise.read_decisions(write_run(tmp_path, lines=[]) / "decisions.txt")


def test_decision_count_must_match(tmp_path):
    with pytest.raises(NoiseError, match="41 decisions"):
        noise.measure(write_run(tmp_path, lines=decision_lines(41)))


def test_transient_must_hold_a_chunk(tmp_path):
    lines = decision_lines(chunk=20) + []
    with pytest.raises(NoiseError, match="transient 0 holds 20"):
        noise.measure(write_run(tmp_path, lines=lines[:42]))


# EARLY STOP

STOPPED = LOG.replace("decisions = 42", "decisions = 84").replace("stopped_early = 0", "stopped_early = 1")


def test_early_stop_at_its_count(tmp_path):
    lines = decision_lines(resolved=lambda k: k < 0)
    result = noise.measure(write_run(tmp_path, log=STOPPED, lines=lines))
    assert result.stopped_early
    assert result.fit.sigma_lsb == pytest.approx(2.0)
    assert result.batch_error_lsb is None


def test_early_stop_one_short_of_its_count(tmp_path):
    lines = decision_lines(resolved=lambda k: k < 1)
    with pytest.raises(NoiseError, match="41 missed decisions in a row, fewer than 42"):
        noise.measure(write_run(tmp_path, log=STOPPED, lines=lines))


def test_early_stop_needs_a_whole_transient(tmp_path):
    lines = decision_lines(count=60, resolved=lambda k: k < 5)
    with pytest.raises(NoiseError, match="says it stopped early"):
        noise.measure(write_run(tmp_path, log=STOPPED.replace("decisions = 84", "decisions = 126"), lines=lines))


def test_run_that_went_on_past_its_stop(tmp_path):
    lines = decision_lines(count=63, resolved=lambda k: k >= 42)
    with pytest.raises(NoiseError, match="went on after transient 1"):
        noise.measure(write_run(tmp_path, log=LOG.replace("decisions = 42", "decisions = 63"), lines=lines))


def test_run_one_short_of_its_stop_goes_on(tmp_path):
    lines = decision_lines(count=63, resolved=lambda k: k == 0 or k >= 42)
    result = noise.measure(write_run(tmp_path, log=LOG.replace("decisions = 42", "decisions = 63"), lines=lines))
    assert not result.stopped_early
    assert result.unresolved == 41


def test_early_stop_is_a_flag(tmp_path):
    with pytest.raises(NoiseError, match="not a run's"):
        noise.measure(write_run(tmp_path, log=LOG.replace("stopped_early = 0", "stopped_early = 2")))


def test_main_says_the_run_stopped_early(tmp_path, capsys):
    lines = decision_lines(resolved=lambda k: False)
    assert noise.main([str(write_run(tmp_path, log=STOPPED, lines=lines))]) == 0
    output = capsys.readouterr().out
    assert "input_lsb = 2.0000" in output
    assert "stopped early" in output
    assert "input_error_lsb" not in output


@pytest.mark.parametrize("name", ["white_density", "white_amplitude", "flicker_scale", "decisions", "offset_lsb",
                                  "offset_limit_lsb", "chunk", "stop_count", "stopped_early"])
def test_missing_figure(tmp_path, name):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(NoiseError, match=name):
        noise.measure(write_run(tmp_path, log=log))


@pytest.mark.parametrize("old, new", [("noise_step = 5E-10", "noise_step = 5E-1O"),
                                      ("offset_lsb = -0.107176", "offset_lsb = 1..2")])
def test_garbled_figure(tmp_path, old, new):
    with pytest.raises(NoiseError, match="not a number"):
        noise.measure(write_run(tmp_path, log=LOG.replace(old, new)))


def test_figure_that_is_not_finite(tmp_path):
    with pytest.raises(NoiseError, match="offset_lsb is not finite"):
        noise.measure(write_run(tmp_path, log=LOG.replace("offset_lsb = -0.107176", "offset_lsb = nan")))


@pytest.mark.parametrize("name", ["chunk", "offset_lsb"])
def test_doubled_figure(tmp_path, name):
    line = next(line for line in LOG.splitlines() if line.startswith(name + " "))
    with pytest.raises(NoiseError, match=f"{name} printed twice"):
        noise.measure(write_run(tmp_path, log=LOG + line + "\n"))


def test_other_lines_of_the_log_are_passed_over(tmp_path):
    log = LOG + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nwhen_pulled = 1..2\nwhen_pulled = 1\n"
    assert noise.measure(write_run(tmp_path, log=log)).fit.sigma_lsb == pytest.approx(0.1)


def test_a_garbled_fit_error_fails(tmp_path):
    with pytest.raises(NoiseError, match="fit_error_10mhz is not finite"):
        noise.measure(write_run(tmp_path, log=LOG.replace("fit_error_10mhz = 5.30308E-05", "fit_error_10mhz = nan")))


@pytest.mark.parametrize("name, value", [("white_amplitude", "0.000177"), ("flicker_amplitude", "2.4e-05")])
def test_amplitude_off_the_density(tmp_path, name, value):
    log = re.sub(rf"^{name} = .*$", f"{name} = {value}", LOG, flags=re.M)
    with pytest.raises(NoiseError, match=name):
        noise.measure(write_run(tmp_path, log=log))


@pytest.mark.parametrize("offset", ["37.6", "-37.6"])
def test_offset_at_the_end_of_its_search(tmp_path, offset):
    log = LOG.replace("offset_lsb = -0.107176", f"offset_lsb = {offset}")
    with pytest.raises(NoiseError, match="end of the search"):
        noise.measure(write_run(tmp_path, log=log))


@pytest.mark.parametrize("offset", ["37.5", "-37.5"])
def test_offset_inside_its_search(tmp_path, offset):
    log = LOG.replace("offset_lsb = -0.107176", f"offset_lsb = {offset}")
    assert noise.measure(write_run(tmp_path, log=log)).fit.sigma_lsb == pytest.approx(0.1)


def test_main_fails_without_a_run(tmp_path, capsys):
    assert noise.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_prints_the_figure(tmp_path, capsys):
    assert noise.main([str(write_run(tmp_path))]) == 0
    output = capsys.readouterr().out
    assert "input_lsb = 0.1000" in output
    assert "input_error_lsb = 0.0000" in output
    assert "transients = 2" in output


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


def test_deck_follows_the_sizing():
    comparator = size_block(load_spec(ROOT / "specs" / "cdc.toml"), load_kit()).comparator
    assert float(_parameter("share")) == pytest.approx(comparator.vcm / comparator.vdda, abs=5e-5)
    assert _parameter("window") == f"{comparator.window * 1e9:g}n"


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
    text = white_deck(DECK.read_text(), corner, "comparator.spice")
    assert ".param flicker_scale=0\n" in text
    assert ".param flicker_scale=1" not in text
    lines = text.splitlines()
    assert lines[0] == DECK.read_text().splitlines()[0]
    assert lines[1:6] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_wcs", ".temp 125",
                          ".param vdd=1.08", ".include comparator.spice"]
    with pytest.raises(CheckError, match="flicker_scale"):
        white_deck("* title\n.end\n", corner, "comparator.spice")


def test_check_points_halve_the_capacitance():
    spec = load_spec(ROOT / "specs" / "cdc.toml")
    kit = load_kit()
    block = size_block(spec, kit)
    (sized, devices), (half, smaller) = points(spec, kit, block)
    assert sized == pytest.approx(block.comparator.integration_capacitance)
    assert half == pytest.approx(sized / 2, rel=0.01)
    assert smaller.integration_side < devices.integration_side
    assert smaller.tail_w == devices.tail_w
