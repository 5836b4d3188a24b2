import math
from dataclasses import replace
from pathlib import Path

import pytest

from mobile_bridge.kit import load_kit
from mobile_bridge.sizing import block, bridge, comparator, dac
from mobile_bridge.sizing.physics import kelvin, thermal_voltage
from mobile_bridge.spec import BoundError, load_spec

DEFAULT = Path(__file__).parents[1] / "specs" / "cdc.toml"

# HAND CALCULATION CONSTANTS
#
# Written out rather than imported, so that a changed constant in the sizing modules shows up here
# as well as a changed equation.
BOLTZMANN = 1.380649e-23
HOT_KELVIN = 125.0 + 273.15
KT_HOT = BOLTZMANN * HOT_KELVIN

VDD_MIN = 1.08
BITS = 10
THERMOMETER_BITS = 3
TOP_SENSITIVITY = 4
LSB = 2 * VDD_MIN / (2**BITS * TOP_SENSITIVITY)

# cap_cmim at the typical corner, and the layout rules that bound its size
MIM_AREA = 1.5e-15
MIM_FRINGE = 40e-18
MIM_MISMATCH = 0.01
MIM_MIN_SIDE = 1.14
MIM_MIN_AREA = 1.3
TOPVIA1_SIDE = 0.42
GRID = 0.005

TOP_PLATE_PARASITIC = 0.2

# comparator device facts at slow_hot
GM_ID = 16.1
GAMMA = 1.24
TAKEOVER_GAIN = 5.53
LATCH_UNIT = 31.7e-15
TAKEOVER_LEVEL = 0.47
PAIR_VSG = 0.51
PAIR_DENSITY = 1.41e-6
LOGIC_AND_SETTLING = 12e-9
INTEGRATION_SHARE = 0.25
LATCH_SHARE = 0.25
LATCH_SCALE_MIN = 5

# the slow-cold crossing
CROSSING_TAKEOVER_LEVEL = 0.54
CROSSING_SHARE = 0.16

CS_MIN = 1.5e-12
CR_STEP = 2.5e-12
CP1 = 2.5e-12


@pytest.fixture(scope="module")
def spec():
    return load_spec(DEFAULT)


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def sizing(spec, kit):
    return comparator.size_comparator(spec, kit)


def square_mim(side):
    return MIM_AREA * side**2 + MIM_FRINGE * 4 * side


def with_budget(spec, **values):
    return replace(spec, budget=replace(spec.budget, **values))


# PHYSICS

def test_temperatures():
    assert kelvin(125.0) == pytest.approx(398.15, rel=1e-12)
    assert thermal_voltage(27.0) == pytest.approx(BOLTZMANN * 300.15 / 1.602176634e-19, rel=1e-9)
    assert thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


# BRIDGE

def test_equation_at_one_point():
    cs, cr, cp1, vdd = 25e-12, 17.5e-12, 2.5e-12, 1.2
    cdac = TOP_SENSITIVITY * 2**BITS * square_mim(1.15) * (1 + TOP_PLATE_PARASITIC)

    # Cdac 10.655 pF, total 55.655 pF
    total = 25e-12 + 17.5e-12 + 10.6549248e-12 + 2.5e-12
    assert cdac == pytest.approx(10.6549248e-12, rel=1e-9)

    result = bridge.sample(cs, cr, cdac, cp1, vdd)
    assert result.vp == pytest.approx(25 / 55.6549248 * 1.2, rel=1e-6)     # 0.53904 V
    assert result.vn == pytest.approx(17.5 / 55.6549248 * 1.2, rel=1e-6)   # 0.37733 V
    assert result.vd == pytest.approx(7.5 / 55.6549248 * 1.2, rel=1e-6)    # 0.16171 V
    assert result.vcm == pytest.approx(21.25 / 55.6549248 * 1.2, rel=1e-6)  # 0.45818 V
    assert result.vp == pytest.approx(cs / total * vdd, rel=1e-6)


def test_lowest_common_mode_at_smallest_sensor_and_first_code(spec):
    cdac = 10e-12
    lowest = bridge.lowest_common_mode(spec, cdac, VDD_MIN)
    assert lowest.cs == pytest.approx(CS_MIN)
    assert lowest.cr == pytest.approx(CR_STEP)

    # (1.5 + 2.5) / 2 over 1.5 + 2.5 + 10 + 2.5 pF
    assert lowest.vcm == pytest.approx(2 / 16.5 * 1.08, rel=1e-6)


def test_lowest_common_mode_either_order(spec):
    # The spec keeps cs_min below cs_max, so the swapped bridge is built directly
    swapped = replace(spec, bridge=replace(spec.bridge, cs_min_pf=25.0, cs_max_pf=1.5))
    for case in (spec, swapped):
        lowest = bridge.lowest_common_mode(case, 10e-12, VDD_MIN)
        assert lowest.cs == pytest.approx(CS_MIN)
        assert lowest.cr == pytest.approx(CR_STEP)
        assert lowest.vcm == pytest.approx(2 / 16.5 * 1.08, rel=1e-6)


def test_highest_common_mode_either_order(spec):
    # (25 + 17.5) / 2 over 25 + 17.5 + 10 + 2.5 pF, the largest sensor on the last Cr code
    swapped = replace(spec, bridge=replace(spec.bridge, cs_min_pf=25.0, cs_max_pf=1.5))
    for case in (spec, swapped):
        highest = bridge.highest_common_mode(case, 10e-12, VDD_MIN)
        assert highest.cs == pytest.approx(25e-12)
        assert highest.cr == pytest.approx(17.5e-12)
        assert highest.vcm == pytest.approx(21.25 / 55 * 1.08, rel=1e-6)


# UNIT CAPACITOR

def test_smallest_legal_side(kit):
    # sqrt(1.3) = 1.1402 um beats 1.14 um, and 0.42 um plus 73 steps of 0.01 um reaches past it
    least = max(MIM_MIN_SIDE, math.sqrt(MIM_MIN_AREA))
    steps = math.ceil((least - TOPVIA1_SIDE) / (2 * GRID))
    assert steps == 73
    assert dac.smallest_legal_side(kit) == 1.15
    assert 1.15 == pytest.approx(TOPVIA1_SIDE + steps * 2 * GRID, rel=1e-12)


def test_unit_capacitor_bounds(spec, kit):
    unit = dac.unit_capacitor(spec, kit)
    bounds = unit.area_bound_um2

    # kT/C on both sides at sensitivity 4 and 0.1 LSB gives Ccore 0.988 pF, a 0.965 fF unit
    sigma = 0.1 * LSB
    ccore = 2 * KT_HOT / (TOP_SENSITIVITY * sigma**2)
    noise_unit = ccore / 2**BITS
    assert noise_unit == pytest.approx(0.96519e-15, rel=1e-4)

    # 1.5 fF/um2 s^2 + 0.16 fF/um s = 0.965 fF, s = 0.7506 um
    a, b = MIM_AREA, 4 * MIM_FRINGE
    noise_side = (-b + math.sqrt(b * b + 4 * a * noise_unit)) / (2 * a)
    assert bounds["kT/C"] == pytest.approx(noise_side**2, rel=1e-6)
    assert bounds["kT/C"] == pytest.approx(0.56340, rel=1e-4)

    # differential DAC at the largest carry, 128 units against 127 on each side, in a 2-unit LSB
    element = 2 ** (BITS - THERMOMETER_BITS)
    variance_units = 2 * (2 * element - 1) / 2**2
    assert bounds["mismatch"] == pytest.approx(variance_units * (MIM_MISMATCH / 0.125) ** 2, rel=1e-9)
    assert bounds["mismatch"] == pytest.approx(127.5 * 0.0064, rel=1e-9)

    assert bounds["kit minimum MIM"] == pytest.approx(1.15**2, rel=1e-9)

    # 1.3225 um2 over 0.816 and 0.563 um2
    assert unit.binding == "kit minimum MIM"
    assert unit.side_um == 1.15
    assert unit.capacitance == pytest.approx(2.16775e-15, rel=1e-9)
    assert unit.sigma == pytest.approx(0.01 / 1.15, rel=1e-9)
    assert dac.core_capacitance(spec, unit) == pytest.approx(1024 * 2.16775e-15 * 1.2, rel=1e-9)


# The kit minimum gives way to mismatch below 0.01 sqrt(127.5 / 1.3225) = 0.09819 LSB of DNL sigma,
# and to kT/C below 0.1 sqrt(0.96519 / 2.16775) = 0.06673 LSB of sampling noise.
MISMATCH_LIMIT = MIM_MISMATCH * math.sqrt(127.5 / 1.15**2)
NOISE_LIMIT = 0.1 * math.sqrt(0.96519e-15 / square_mim(1.15))


@pytest.mark.parametrize(
    "dnl, noise, binding",
    [
        (MISMATCH_LIMIT * 1.001, 0.1, "kit minimum MIM"),
        (MISMATCH_LIMIT * 0.999, 0.1, "mismatch"),
        (0.125, NOISE_LIMIT * 1.001, "kit minimum MIM"),
        (0.125, NOISE_LIMIT * 0.999, "kT/C"),
    ],
    ids=["mismatch_short", "mismatch_past", "noise_short", "noise_past"],
)
def test_unit_binding_limits(spec, kit, dnl, noise, binding):
    assert dac.unit_capacitor(with_budget(spec, dnl_sigma_lsb=dnl, sampling_noise_lsb=noise), kit).binding == binding


@pytest.mark.parametrize(
    "dnl, noise, binding, side",
    [
        # 127.5 (0.01 / 0.09)^2 = 1.574 um2, a 1.2546 um side drawn at 1.26
        (0.09, 0.1, "mismatch", 1.26),
        # 0.965 fF x 4 = 3.861 fF, a 1.5519 um side drawn at 1.56
        (0.125, 0.05, "kT/C", 1.56),
        # mismatch 5.1 um2 over kT/C 2.408 um2, then kT/C 6.870 um2 over mismatch 5.1 um2
        (0.05, 0.05, "mismatch", 2.26),
        (0.05, 0.03, "kT/C", 2.63),
    ],
    ids=["tight_dnl", "low_noise", "mismatch_over_noise", "noise_over_mismatch"],
)
def test_unit_binding_changes(spec, kit, dnl, noise, binding, side):
    unit = dac.unit_capacitor(with_budget(spec, dnl_sigma_lsb=dnl, sampling_noise_lsb=noise), kit)
    assert unit.binding == binding
    assert unit.side_um == side
    assert unit.side_um**2 >= unit.area_bound_um2[binding]
    assert (unit.side_um - 2 * GRID) ** 2 < unit.area_bound_um2[binding]


# COMPARATOR AT THE DEFAULT SPEC

def test_comparator_hand_calculation(sizing):
    assert sizing.corner == "slow_hot"
    assert sizing.vdda == 1.08
    assert sizing.lsb == pytest.approx(LSB, rel=1e-12)
    target = 0.2 * LSB
    assert sizing.target_sigma == pytest.approx(target, rel=1e-9)

    # lowest 4x common mode, Cs 1.5 pF and Cr 2.5 pF against a 10.655 pF DAC
    ccore = 2**BITS * square_mim(1.15) * (1 + TOP_PLATE_PARASITIC)
    assert sizing.ccore == pytest.approx(ccore, rel=1e-9)
    vcm = (1.5e-12 + 2.5e-12) / 2 / (1.5e-12 + 2.5e-12 + 4 * ccore + 2.5e-12) * 1.08
    assert sizing.vcm == pytest.approx(vcm, rel=1e-6)
    assert sizing.vcm == pytest.approx(0.125911, rel=1e-5)
    assert sizing.headroom == pytest.approx(1.08 - vcm - PAIR_VSG, rel=1e-6)

    # latch scale 2 gives 53.25 uV, over the 52.73 uV allowed, so the noise needs scale 3 at 43.48 uV,
    # and the latch is drawn at the least of five, 33.68 uV
    latch_allowed = math.sqrt(LATCH_SHARE) * target
    scale_two = math.sqrt(KT_HOT / (2 * LATCH_UNIT)) / TAKEOVER_GAIN
    scale_three = math.sqrt(KT_HOT / (3 * LATCH_UNIT)) / TAKEOVER_GAIN
    scale_five = math.sqrt(KT_HOT / (5 * LATCH_UNIT)) / TAKEOVER_GAIN
    assert scale_two > latch_allowed >= scale_three
    assert sizing.latch_scale == LATCH_SCALE_MIN == 5
    assert sizing.latch_capacitance == pytest.approx(158.5e-15, rel=1e-9)
    assert sizing.latch_sigma == pytest.approx(scale_five, rel=1e-9)
    assert sizing.latch_sigma == pytest.approx(33.676e-6, rel=1e-4)

    # noise capacitance 493.56 fF
    swing = TAKEOVER_GAIN / GM_ID
    preamp_allowed_squared = target**2 - scale_five**2
    noise_c = 4 * KT_HOT * GAMMA / (GM_ID * swing * preamp_allowed_squared)
    assert sizing.swing == pytest.approx(0.3434783, rel=1e-6)
    assert sizing.noise_capacitance == pytest.approx(noise_c, rel=1e-6)
    assert sizing.noise_capacitance == pytest.approx(493.56e-15, rel=1e-4)

    # exact side 18.086 um, drawn at 18.09 um for 493.77 fF
    a, b = MIM_AREA, 4 * MIM_FRINGE
    exact_side = (-b + math.sqrt(b * b + 4 * a * noise_c)) / (2 * a)
    assert exact_side == pytest.approx(18.086, abs=1e-3)
    assert sizing.devices.integration_side == 18.09
    capacitance = MIM_AREA * 18.09 * 18.09 + MIM_FRINGE * 4 * 18.09
    assert sizing.integration_capacitance == pytest.approx(capacitance, rel=1e-9)
    assert sizing.integration_capacitance == pytest.approx(493.767e-15, rel=1e-6)

    # preamplifier 99.93 uV and latch 33.68 uV make 105.45 uV, 0.19996 LSB
    preamp = math.sqrt(4 * KT_HOT * GAMMA / (GM_ID * capacitance * swing))
    total = math.sqrt(preamp**2 + scale_five**2)
    assert sizing.preamp_sigma == pytest.approx(preamp, rel=1e-6)
    assert sizing.preamp_sigma == pytest.approx(99.927e-6, rel=1e-4)
    assert sizing.sigma == pytest.approx(total, rel=1e-6)
    assert sizing.sigma_lsb == pytest.approx(total / LSB, rel=1e-6)
    assert sizing.sigma_lsb == pytest.approx(0.19996, rel=1e-4)

    # 300 ns over 10 bits less 12 ns leaves 18 ns, a quarter of it to reach 0.47 V at slow_hot
    window = 300e-9 / 10 - LOGIC_AND_SETTLING
    integration_time = INTEGRATION_SHARE * window
    assert sizing.window == pytest.approx(18e-9, rel=1e-9)
    assert sizing.integration_time == pytest.approx(4.5e-9, rel=1e-9)
    hot = 2 * capacitance * TAKEOVER_LEVEL / integration_time
    assert sizing.hot_tail_current == pytest.approx(hot, rel=1e-6)
    assert sizing.hot_tail_current == pytest.approx(103.14e-6, rel=1e-4)

    # 0.16 of the window, 2.88 ns, to reach 0.54 V at the slow-cold crossing
    assert sizing.crossing_time == pytest.approx(2.88e-9, rel=1e-9)
    crossing = 2 * capacitance * CROSSING_TAKEOVER_LEVEL / (CROSSING_SHARE * window)
    assert sizing.crossing_tail_current == pytest.approx(crossing, rel=1e-6)
    assert sizing.crossing_tail_current == pytest.approx(185.16e-6, rel=1e-4)

    assert sizing.binding == "noise at slow_hot, lowest 4x common mode"


def test_tail_hand_calculation(sizing):
    # highest 1x common mode, Cs 25 pF and Cr 17.5 pF against the 2.664 pF DAC
    ccore = 2**BITS * square_mim(1.15) * (1 + TOP_PLATE_PARASITIC)
    high = (25e-12 + 17.5e-12) / 2 / (25e-12 + 17.5e-12 + ccore + 2.5e-12) * 1.08
    assert sizing.high_vcm == pytest.approx(high, rel=1e-6)
    assert sizing.high_vcm == pytest.approx(0.481498, rel=1e-5)

    # The committed table at slow_cold gives 10.789 and 8.9302 uA/um at 0.475 and 0.5 V, and at
    # slow_hot 26.016 and 25.552 uA/um at 0.125 and 0.15 V.
    crossing_density = 10.789e-6 + (high - 0.475) / 0.025 * (8.9302e-6 - 10.789e-6)
    hot_density = 26.016e-6 + (sizing.vcm - 0.125) / 0.025 * (25.552e-6 - 26.016e-6)
    assert crossing_density == pytest.approx(10.3058e-6, rel=1e-4)
    assert hot_density == pytest.approx(25.9991e-6, rel=1e-4)

    # the crossing asks for 17.97 um, the hot point for 3.97 um; 17.98 um in two fingers on a 20 nm step
    assert sizing.crossing_tail_current / crossing_density == pytest.approx(17.967, abs=1e-3)
    assert sizing.hot_tail_current / hot_density == pytest.approx(3.967, abs=1e-3)
    assert sizing.tail_binding == "the slow-cold crossing at the highest 1x common mode"
    assert (sizing.devices.tail_w, sizing.devices.tail_l, sizing.devices.tail_fingers) == (17.98, 0.5, 2)

    # the drawn tail carries 467.46 uA at slow_hot, which keeps 1.41 uA/um in 165.77 um a side,
    # drawn as 18 fingers of 9.21 um, an even count within MAX_FINGER
    assert sizing.tail_current == pytest.approx(17.98 * hot_density, rel=1e-6)
    assert sizing.tail_current == pytest.approx(467.46e-6, rel=1e-4)
    assert sizing.side_current / PAIR_DENSITY == pytest.approx(165.77, abs=0.01)
    assert (sizing.devices.pair_w, sizing.devices.pair_fingers) == (165.78, 18)


def test_operating_points(sizing):
    points = {(item.point, item.common_mode): item for item in sizing.operating_points}
    assert len(points) == 8
    assert {point for point, _ in points} == {"tt", "slow_hot", "fast_cold", "slow_cold"}

    # the point that sets the tail carries the current it asked for, within the drawn width's step
    crossing = points[("slow_cold", "highest 1x")]
    assert crossing.tail_current == pytest.approx(sizing.crossing_tail_current, rel=2e-3)
    hot = points[("slow_hot", "lowest 4x")]
    assert hot.tail_current == pytest.approx(sizing.tail_current, rel=1e-9)
    assert hot.pair_density == pytest.approx(hot.tail_current / 2 / 165.78, rel=1e-9)
    assert hot.pair_density == pytest.approx(1.4099e-6, rel=1e-4)

    # common modes are shares of each point's supply
    assert points[("tt", "lowest 4x")].vcm == pytest.approx(sizing.vcm / 1.08 * 1.2, rel=1e-9)
    assert points[("fast_cold", "highest 1x")].vcm == pytest.approx(sizing.high_vcm / 1.08 * 1.32, rel=1e-9)

    # the most current at fast_cold and the lowest common mode, the least at the crossing
    assert max(points.values(), key=lambda item: item.tail_current) is points[("fast_cold", "lowest 4x")]
    assert min(points.values(), key=lambda item: item.tail_current) is crossing


def test_sigma_functions_at_one_point():
    # 1 pF at 27 C, and scale 2 at -40 C
    kt = BOLTZMANN * 300.15
    assert comparator.preamp_sigma(27.0, 1e-12) == pytest.approx(
        math.sqrt(4 * kt * 1.24 / (16.1 * 1e-12 * (5.53 / 16.1))), rel=1e-9
    )
    kt = BOLTZMANN * 233.15
    assert comparator.latch_sigma(-40.0, 2) == pytest.approx(math.sqrt(kt / 63.4e-15) / 5.53, rel=1e-9)


# COMPARATOR JUST PAST THE LIMIT

def test_one_step_smaller_mim_misses_the_budget(sizing):
    assert sizing.sigma <= sizing.target_sigma

    # 18.08 um gives 493.22 fF, under the 493.56 fF needed
    side = 18.09 - 2 * GRID
    capacitance = MIM_AREA * side * side + MIM_FRINGE * 4 * side
    assert capacitance == pytest.approx(493.222e-15, rel=1e-6)
    preamp = math.sqrt(4 * KT_HOT * GAMMA / (GM_ID * capacitance * (TAKEOVER_GAIN / GM_ID)))
    latch = math.sqrt(KT_HOT / (5 * LATCH_UNIT)) / TAKEOVER_GAIN
    assert math.hypot(preamp, latch) > 0.2 * LSB
    assert comparator.preamp_sigma(125.0, capacitance) == pytest.approx(preamp, rel=1e-9)


# A loose budget still gets the latch of five units, 33.68 uV. The noise capacitance reaches the
# 2.168 fF of the smallest MIM at a budget of sqrt(4 kT gamma / (5.53 x 2.168 fF) + latch^2), 2.8606 LSB.
LATCH_AT_FIVE = math.sqrt(KT_HOT / (5 * LATCH_UNIT)) / TAKEOVER_GAIN
KIT_MINIMUM_BUDGET = math.sqrt(4 * KT_HOT * GAMMA / (GM_ID * (TAKEOVER_GAIN / GM_ID) * square_mim(1.15))
                               + LATCH_AT_FIVE**2) / LSB


@pytest.mark.parametrize(
    "budget, binding, side",
    [
        (KIT_MINIMUM_BUDGET * 0.999, "noise at slow_hot, lowest 4x common mode", 1.16),
        (KIT_MINIMUM_BUDGET * 1.001, "kit minimum MIM", 1.15),
        (5.0, "kit minimum MIM", 1.15),
    ],
    ids=["noise_past", "kit_minimum_past", "very_loose"],
)
def test_comparator_binding_for_loose_budget(spec, kit, budget, binding, side):
    assert KIT_MINIMUM_BUDGET == pytest.approx(2.8606, rel=1e-4)
    loose = comparator.size_comparator(with_budget(spec, comparator_noise_lsb=budget), kit)
    assert loose.latch_scale == LATCH_SCALE_MIN
    assert loose.binding == binding
    assert loose.devices.integration_side == side
    assert loose.sigma <= loose.target_sigma


# COMPARATOR WINDOW

@pytest.mark.parametrize("conversion_ns", [100.0, 120.0], ids=["negative", "zero"])
def test_no_window(spec, kit, conversion_ns):
    # 10 bits of 12 ns each use up 120 ns on logic and settling
    short = replace(spec, adc=replace(spec.adc, conversion_ns=conversion_ns))
    with pytest.raises(BoundError, match=rf"^adc.conversion_ns: conversion budget of {conversion_ns:g} ns leaves no "
                       r"comparator window: .* 120 ns in all$"):
        comparator.size_comparator(short, kit)


def test_window_just_past(spec, kit):
    short = replace(spec, adc=replace(spec.adc, conversion_ns=121.0))
    sizing = comparator.size_comparator(short, kit)
    assert sizing.window == pytest.approx(121e-9 / 10 - 12e-9, rel=1e-6)
    assert sizing.window == pytest.approx(0.1e-9, rel=1e-6)


# PARALLEL MIMS

# 75 um square is 5625 um2, MIM.g itself: 8437.5 fF of area and 12 fF of edge
LARGEST_MIM = MIM_AREA * 75.0**2 + MIM_FRINGE * 4 * 75.0


def test_largest_legal_side(kit):
    assert LARGEST_MIM == pytest.approx(8.4495e-12, rel=1e-9)
    assert dac.largest_legal_side(kit) == 75.0


@pytest.mark.parametrize(
    "capacitance, count, side",
    [
        (LARGEST_MIM * 0.999999, 1, 75.0),
        (LARGEST_MIM * 1.000001, 2, 53.02),
        # 20 pF in three of 6.667 pF, 1.5 s^2 + 0.16 s = 6666.7 fF, s = 66.61 um drawn at 66.62
        (20e-12, 3, 66.62),
        (1e-18, 1, 1.15),
    ],
    ids=["one_just_short", "two_just_past", "three", "kit_minimum"],
)
def test_parallel_mims(kit, capacitance, count, side):
    assert dac.parallel_mims(kit, capacitance) == (count, side)
    assert count * square_mim(side) >= capacitance


# FINGERS AND CLAMPS

@pytest.mark.parametrize(
    "width, fingers, drawn, clamped",
    [
        (0.3, None, (0.3, 1), False),
        (0.29, None, (0.3, 1), True),
        (0.57, 2, (0.6, 2), True),
        (0.6, 2, (0.6, 2), False),
        (10.0, None, (10.0, 1), False),
        (10.01, None, (10.02, 2), False),
    ],
    ids=["narrowest", "under_narrowest", "pair_under", "pair_narrowest", "widest", "past_widest"],
)
def test_fingers(width, fingers, drawn, clamped):
    clamps = []
    assert comparator._fingers("device", width, 0.3, clamps, fingers) == drawn
    assert bool(clamps) == clamped
    if clamped:
        assert clamps[0].startswith(f"device: {width:g} um in ")
        assert "drawn " in clamps[0] and "0.3 um" in clamps[0]


def test_narrowest_finger(kit):
    # Cnt.a 0.16 um with Cnt.c 0.07 um each side, over Act.a 0.15 um
    assert kit.narrowest_finger == 0.3


def test_one_bit_clamps_the_tail(spec, kit):
    # 2.168 fF charged to 0.54 V in 0.16 of 288 ns at the crossing takes 50.8 nA, a tail of 0.01 um;
    # the narrowest tail then carries 3.08 uA a side at slow_hot, which the pair takes in 2.2 um
    one = replace(spec, adc=replace(spec.adc, bits=1, thermometer_bits=0))
    sizing = comparator.size_comparator(one, kit)
    assert sizing.window == pytest.approx(288e-9, rel=1e-9)
    assert sizing.crossing_tail_current == pytest.approx(
        2 * square_mim(1.15) * CROSSING_TAKEOVER_LEVEL / (CROSSING_SHARE * 288e-9), rel=1e-6)
    assert sizing.devices.tail_w == 0.3 and sizing.devices.tail_fingers == 1
    assert [clamp.split(":")[0] for clamp in sizing.clamps] == ["tail"]
    assert sizing.side_current == pytest.approx(3.0812e-6, rel=1e-4)
    assert sizing.devices.pair_w == 2.2 and sizing.devices.pair_fingers == 2


def test_default_clamps_nothing(sizing):
    assert sizing.clamps == ()
    assert sizing.devices.tail_fingers == 2
    assert sizing.devices.cross_fingers == sizing.devices.precharge_fingers == 1
    assert sizing.devices.integration_count == 1


def test_latch_scale_for_a_tight_budget(spec, kit):
    # 0.05 LSB leaves 13.18 uV to the latch, kT / (31.7 fF (13.18 uV x 5.53)^2) = 32.63 units, so 33
    tight = comparator.size_comparator(with_budget(spec, comparator_noise_lsb=0.05), kit)
    allowed = 0.5 * 0.05 * LSB
    exact = KT_HOT / (LATCH_UNIT * (allowed * TAKEOVER_GAIN) ** 2)
    assert exact == pytest.approx(32.63, abs=0.01)
    assert tight.latch_scale == math.ceil(exact) == 33
    assert comparator.latch_sigma(125.0, 32) > allowed >= comparator.latch_sigma(125.0, 33)
    assert tight.devices.cross_n_w == 33.0 and tight.devices.cross_fingers == 4


# MIM AREA OF THE BLOCK

def test_mim_area_hand_calculation(spec, kit):
    areas = block.size_block(spec, kit).mim_area_um2

    # 17.5 pF in three of 5.833 pF: 1.5 s^2 + 0.16 s = 5833.3 fF, s = 62.3076 um, unrounded
    a, b = MIM_AREA * 1e15, 4 * MIM_FRINGE * 1e15
    assert areas["Cr banks"] == pytest.approx(3 * ((-b + math.sqrt(b * b + 4 * a * 17500 / 3)) / (2 * a)) ** 2, rel=1e-9)
    assert areas["Cr banks"] == pytest.approx(3 * 62.3076**2, rel=1e-5)

    # 127 octets of 3.35 x 3.67 um a side, the first of each of the 11 octet columns 3.655 um long,
    # and 8 units of 1.15 um
    assert areas["core DAC"] == pytest.approx(2 * (116 * 3.35 * 3.67 + 11 * 3.35 * 3.655 + 8 * 1.15**2), rel=1e-9)

    # Ccore and 2 Ccore a side, 2.664 and 5.327 pF, as tall as the 67.72 um of 16 octets and their spaces
    assert areas["attenuation"] == pytest.approx(2 * (26.15 + 52.36) * 67.72, rel=1e-9)

    # the comparator's MIMs as drawn
    assert areas["comparator"] == pytest.approx(2 * 18.09**2, rel=1e-9)
    assert sum(areas.values()) == pytest.approx(26077.48, abs=0.01)


def with_area_limit(spec, area):
    return replace(spec, limits=replace(spec.limits, area_um2_max=area))


@pytest.mark.parametrize("margin, refused", [(1e-6, False), (-1e-6, True)], ids=["at_floor", "just_under"])
def test_area_bound(spec, kit, margin, refused):
    floor = block.size_block(spec, kit).total_mim_area_um2
    limited = with_area_limit(spec, floor * (1 + margin))
    if not refused:
        assert block.size_block(limited, kit).total_mim_area_um2 == floor
        return
    with pytest.raises(BoundError, match=r"^limits.area_um2_max: the MIMs alone need 26,077 um2 \(Cr banks 11,647, "
                                         r"core DAC 3,143, attenuation 10,633, comparator 654\), above the "
                                         r"specification's 26,077 um2; the DAC unit is 1.322 um2, bound by kit "
                                         r"minimum MIM$"):
        block.size_block(limited, kit)


def test_one_sensitivity_has_no_attenuation(spec, kit):
    one = replace(spec, adc=replace(spec.adc, sensitivities=(1,)))
    assert block.size_block(one, kit).mim_area_um2["attenuation"] == 0.0


# 1.15 um square is the smallest MIM, 2.16775 fF
@pytest.mark.parametrize("step, refused", [(0.0021678, False), (0.0021677, True)], ids=["at_mim", "under_mim"])
def test_reference_step_bound(spec, kit, step, refused):
    small = replace(spec, bridge=replace(spec.bridge, cr_max_pf=step, cr_step_pf=step))
    if not refused:
        block.size_block(small, kit)
        return
    with pytest.raises(BoundError, match=r"^bridge.cr_step_pf: 0.0021677 pF is below the kit's smallest MIM of "
                                         r"0.00217 pF \(1.15 um square\)$"):
        block.size_block(small, kit)
