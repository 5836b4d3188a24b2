import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mobile_bridge.check import octet as octet_check
from mobile_bridge.kit import load_kit
from mobile_bridge.measure import linearity
from mobile_bridge.measure.linearity import LinearityError, Weights
from mobile_bridge.sizing.block import size_block
from mobile_bridge.spec import load_spec

ROOT = Path(__file__).parents[1]
DECK = ROOT / "benches" / "linearity.sp"
EXTRACTED = ROOT / "build" / "extracted" / "cdac.spice"


def ideal(thermometer_bits=3, binary_bits=7):
    return Weights(tuple([2.0 ** binary_bits] * (2 ** thermometer_bits - 1)),
                   tuple(2.0 ** bit for bit in reversed(range(binary_bits))))


def changed(weights, thermometer=None, binary=None):
    """The weights with some elements moved by the given amounts, in LSB."""
    moved_t = list(weights.thermometer)
    moved_b = list(weights.binary)
    for index, amount in (thermometer or {}).items():
        moved_t[index - 1] += amount
    for bit, amount in (binary or {}).items():
        moved_b[len(moved_b) - 1 - bit] += amount
    return Weights(tuple(moved_t), tuple(moved_b))


def log_lines(weights, rise=1.0, fall=None, skip=()):
    """A deck's log for the given differential weights, split evenly over the two sides."""
    fall = rise if fall is None else fall
    lines = ["Circuit: * DAC weights"]
    binary = {len(weights.binary) - 1 - position: weight for position, weight in enumerate(weights.binary)}
    names = [(f"t{index}", weight) for index, weight in enumerate(weights.thermometer, 1)]
    names += [(f"b{bit}", binary[bit]) for bit in sorted(binary, reverse=True)]
    for side, sign in (("p", 1), ("n", -1)):
        for name, weight in names:
            for kind, scale in (("step", rise), ("back", fall)):
                key = f"{kind}_{name}_{side}"
                if key not in skip:
                    lines.append(f"{key} = {sign * weight / 2 * scale:.9g}")
    return "\n".join(lines) + "\n"


def run_post(tmp_path, text, capsys):
    (tmp_path / "run.log").write_text(text)
    status = linearity.main([str(tmp_path)])
    captured = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M))
    return status, {name: float(value) for name, value in figures.items()}, captured.err


# THREE-BIT DACS BY HAND

def test_three_binary_bits_by_hand():
    # Transitions 1.0, 1.9, 2.9, 4.2, 5.2, 6.1, 7.1; the end points give an LSB of 6.1 / 6
    result = linearity.linearity(Weights((), (4.2, 1.9, 1.0)))
    lsb = 6.1 / 6
    assert result.lsb == pytest.approx(lsb)
    assert [result.dnl[code] for code in range(1, 7)] == pytest.approx(
        [0.9 / lsb - 1, 1.0 / lsb - 1, 1.3 / lsb - 1, 1.0 / lsb - 1, 0.9 / lsb - 1, 1.0 / lsb - 1])
    assert [result.inl[code] for code in range(1, 8)] == pytest.approx(
        [0, 0.9 / lsb - 1, 1.9 / lsb - 2, 3.2 / lsb - 3, 4.2 / lsb - 4, 5.1 / lsb - 5, 0], abs=1e-12)
    assert result.worst("dnl") == linearity.Worst(pytest.approx(0.278689, abs=1e-6), 3)
    assert result.worst("inl") == linearity.Worst(pytest.approx(0.147541, abs=1e-6), 4)

    # (INL(k) - INL(8 - k)) / 2: -0.065574 at 2, -0.131148 at 3, 0 at 4, mirrored above
    assert [result.cds_inl[code] for code in range(1, 8)] == pytest.approx(
        [0, -0.065574, -0.131148, 0, 0.131148, 0.065574, 0], abs=1e-6)
    assert result.worst("cds_inl") == linearity.Worst(pytest.approx(-0.131148, abs=1e-6), 3)


def test_three_thermometer_elements_and_one_bit_by_hand():
    # Elements of 2.2, 1.9 and 2.0 switched in order, then a bit of 1.0: transitions 1.0, 2.2, 3.2,
    # 4.1, 5.1, 6.1, 7.1
    result = linearity.linearity(Weights((2.2, 1.9, 2.0), (1.0,)))
    lsb = 6.1 / 6
    assert result.transitions == pytest.approx((1.0, 2.2, 3.2, 4.1, 5.1, 6.1, 7.1))
    assert result.worst("dnl") == linearity.Worst(pytest.approx(1.2 / lsb - 1), 1)
    assert result.worst("inl") == linearity.Worst(pytest.approx(1.2 / lsb - 1), 2)
    assert result.worst("cds_inl") == linearity.Worst(pytest.approx((1.2 / lsb - 1 - (5.1 / lsb - 5)) / 2), 2)


def test_an_ideal_dac_is_linear():
    result = linearity.linearity(ideal())
    assert result.lsb == 1.0
    for name in ("dnl", "inl", "cds_inl"):
        assert result.worst(name).value == pytest.approx(0, abs=1e-12)


def test_thermometer_carries_go_in_element_order():
    # Only T3 is heavy: codes 256 to 383 keep T1 and T2, and 384 adds T3
    result = linearity.linearity(changed(ideal(), thermometer={3: 0.3}))
    assert result.worst("dnl").code == 383


# WORST CASES

@pytest.mark.parametrize("low, high, code", [(-0.4, 0.2, 383), (-0.2, 0.4, 767)])
def test_the_largest_dnl_in_either_order(low, high, code):
    result = linearity.linearity(changed(ideal(), thermometer={3: low, 6: high}))
    assert result.worst("dnl").code == code
    assert abs(result.worst("dnl").value) == pytest.approx(max(abs(low), abs(high)), rel=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_largest_inl_in_either_sign(sign):
    result = linearity.linearity(changed(ideal(), thermometer={2: 0.3 * sign, 3: 0.3 * sign}))
    worst = result.worst("inl")
    assert worst.value * sign > 0
    assert worst.code == 384


def test_a_bow_folds_to_its_edges_and_a_tilt_stays():
    # T3 up and T5 down bow the INL over codes 384 to 639; the mirror of transition 384 is 640, so
    # the CDS pair keeps half of the bow at those two codes only
    bow = linearity.linearity(changed(ideal(), thermometer={3: 0.4, 5: -0.4}))
    assert bow.worst("inl").value == pytest.approx(0.4)
    assert sorted(code for code, value in bow.cds_inl.items() if abs(value) > 0.01) == [384, 640]
    assert abs(bow.worst("cds_inl").value) == pytest.approx(0.2)

    # T4 up tilts the INL about mid scale, which the pair keeps whole
    tilt = linearity.linearity(changed(ideal(), thermometer={4: 0.4}))
    assert abs(tilt.worst("cds_inl").value) == pytest.approx(abs(tilt.worst("inl").value), rel=0.01)


# LIMITS

def find_amount(figure, target, build, low=0.0, high=20.0):
    """The amount of a change that puts a figure at target, by bisection."""
    for _ in range(60):
        middle = (low + high) / 2
        if abs(linearity.linearity(build(middle)).worst(figure).value) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("figure, limit, build", [
    ("dnl", 0.5, lambda amount: changed(ideal(), thermometer={4: -amount})),
    ("inl", 1.0, lambda amount: changed(ideal(), thermometer={1: amount / 3, 2: amount / 3, 3: amount / 3})),
    ("cds_inl", 1.0, lambda amount: changed(ideal(), thermometer={4: amount})),
])
def test_a_dac_just_past_each_limit(tmp_path, capsys, figure, limit, build):
    amount = find_amount(figure, limit, build)
    for scale, past in ((0.99, False), (1.01, True)):
        folder = tmp_path / f"{scale}"
        folder.mkdir()
        status, figures, _ = run_post(folder, log_lines(build(amount * scale)), capsys)
        assert status == 0
        assert (figures[f"{figure}_lsb"] > limit) == past


def test_an_undersized_msb_element_fails_dnl_by_far():
    # T4 one octet short on both sides, as in tests/faults/undersized_msb.patch: the step from code
    # 511 to 512 falls by about 7 units
    result = linearity.linearity(changed(ideal(), thermometer={4: -8}))
    assert result.worst("dnl") == linearity.Worst(pytest.approx(-8 * 1022 / 1014, rel=1e-3), 511)


# RUN LOG

def test_the_log_gives_the_figures(tmp_path, capsys):
    status, figures, _ = run_post(tmp_path, log_lines(changed(ideal(), thermometer={4: -0.3})), capsys)
    assert status == 0
    assert figures["dnl_code"] == 511
    assert figures["dnl_signed_lsb"] == pytest.approx(-0.3, rel=0.01)
    assert figures["dnl_lsb"] == pytest.approx(0.3, rel=0.01)
    codes = (tmp_path / "codes.txt").read_text().splitlines()
    assert codes[0].split() == ["code", "transition_lsb", "dnl_lsb", "inl_lsb", "cds_inl_lsb"]
    assert len(codes) == 1 + 1023
    assert codes[-1].split()[2] == "-"


@pytest.mark.parametrize("skip", ["step_t7_p", "back_b0_n", "step_b3_n"])
def test_a_missing_step_fails(tmp_path, capsys, skip):
    status, _, error = run_post(tmp_path, log_lines(ideal(), skip={skip}), capsys)
    assert status == 1
    assert skip in error


def test_a_missing_log_fails(tmp_path, capsys):
    status, _, error = run_post(tmp_path, "", capsys)
    assert status == 1
    assert "no figure matches" in error
    (tmp_path / "run.log").unlink()
    assert linearity.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("line", ["step_t1_p = 64.0.1", "step_t1_p = nan", "step_t1_p = inf"])
def test_a_garbled_step_fails(tmp_path, capsys, line):
    status, _, error = run_post(tmp_path, log_lines(ideal()) + line + "\n", capsys)
    assert status == 1
    assert "step_t1_p" in error


def test_a_doubled_step_fails(tmp_path, capsys):
    status, _, error = run_post(tmp_path, log_lines(ideal()) + "step_t1_p = 64\n", capsys)
    assert status == 1
    assert "step_t1_p printed twice" in error


def test_a_step_of_the_wrong_sense_fails(tmp_path, capsys):
    text = log_lines(ideal()).replace("step_t3_n = -64", "step_t3_n = 64")
    status, _, error = run_post(tmp_path, text, capsys)
    assert status == 1
    assert "t3" in error


@pytest.mark.parametrize("fall, settled", [(1.00005, True), (1.0002, False)])
def test_a_step_that_has_not_settled_fails(tmp_path, capsys, fall, settled):
    # The largest element's falling step differs by 64 x (fall - 1) LSB a side
    status, _, _ = run_post(tmp_path, log_lines(ideal(), fall=fall), capsys)
    assert (status == 0) == settled


@pytest.mark.parametrize("elements", [(1, 2), (1, 2, 3, 4)])
def test_a_thermometer_short_of_a_power_of_two_fails(elements):
    steps = {(kind, "t", index, side): (1 if side == "p" else -1) * 64.0 for index in elements
             for kind in ("step", "back") for side in ("p", "n")}
    with pytest.raises(LinearityError, match="thermometer"):
        linearity.weights_from_steps(steps)


def test_a_gap_in_the_binary_bits_fails():
    steps = {(kind, "b", bit, side): (1 if side == "p" else -1) * 2.0 ** bit for bit in (0, 2)
             for kind in ("step", "back") for side in ("p", "n")}
    with pytest.raises(LinearityError, match="binary"):
        linearity.weights_from_steps(steps)


# EXTRACTED CDAC

@pytest.fixture(scope="module")
def extracted():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the cdac cannot be extracted")
    run = subprocess.run(["signoff", "extract", "signoff/cdc.toml", "cdac"], cwd=ROOT, capture_output=True,
                         text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return EXTRACTED.read_text()


def test_the_bench_weights_follow_the_extracted_capacitances(extracted, tmp_path):
    # Ratios of the steps at tt, without mismatch, against the element capacitances of the
    # extracted netlist: the MIM model of each element's MIMs plus its wiring
    kit = load_kit()
    sizing = size_block(load_spec(ROOT / "specs" / "cdc.toml"), kit).cdac
    capacitances = octet_check.element_capacitances(kit, extracted, sizing)
    (tmp_path / "cdac.spice").write_text(extracted)
    shutil.copy(ROOT / "benches" / "review" / "corners" / "tt.spice", tmp_path / "corner.spice")
    shutil.copy(kit.root / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    with open(tmp_path / ".spiceinit", "a") as spiceinit:
        spiceinit.write("set num_threads=1\n")
    title, body = DECK.read_text().split("\n", 1)
    (tmp_path / "linearity.sp").write_text(
        f"{title}\n.include corner.spice\n.param vdd={{supply}}\n.include cdac.spice\n{body}")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "linearity.sp"], cwd=tmp_path, env=environment, capture_output=True,
                         text=True, timeout=600)
    (tmp_path / "run.log").write_text(run.stdout)
    steps = linearity.read_steps(tmp_path / "run.log")
    assert len(steps) == 56, run.stdout[-2000:] + run.stderr[-2000:]

    reference = sum(capacitances[("T1", "P")])
    for (kind, tile, index, side), value in steps.items():
        element = f"{tile.upper()}{index}"
        expected = sum(capacitances[(element, side.upper())]) / reference
        measured = value / steps[(kind, "t", 1, "p")]
        assert abs(measured) == pytest.approx(expected, rel=2e-3), f"{kind} {element} {side}"

    # The unit columns carry their ends, about 0.028 of a unit each, so the x0111 codes are narrow
    result = linearity.measure(tmp_path)
    assert -0.12 < result.worst("dnl").value < -0.05
