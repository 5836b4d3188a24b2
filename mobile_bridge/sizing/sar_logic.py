import math
from dataclasses import dataclass, replace

from . import cdac as cdac_sizing


@dataclass(frozen=True)
class SarLogicDevices:
    """Drawn sizes of the SAR logic in um."""

    gated_n_w: float
    gated_p_w: float
    gated_l: float
    held_n_w: float
    held_p_w: float
    held_l: float
    keeper_w: float
    keeper_l: float
    register_pull_w: float
    late_p_w: float
    advance_l: float
    late_n_l: float
    clock_n_w: float
    clock_p_w: float
    header_w: float
    header_l: float
    decouple_w: float
    decouple_l: float
    settle_starve_l: float
    settle_cap_w: float
    settle_cap_l: float
    timeout_starve_l: float
    timeout_cap_w: float
    timeout_cap_l: float
    broadcast_n_w: float = 2.0
    broadcast_p_w: float = 4.0
    bus_n_w: float = 1.0
    bus_p_w: float = 2.0
    settle_cap_fingers: int = 1
    timeout_cap_fingers: int = 1


# GATES
# The gate sizes of the first schematic runs at tt, which every specification keeps. The delay
# elements take the sizing's capacitors. The drivers of the nets that run the column's height,
# ADVD, ADVDB, CLR0, CLR0DB and AWAKE, are broadcast drivers, and each slice drives its bit onto the
# bus with a bus driver, since the extracted column puts 240 to 450 fF on the first five and about
# 140 fF on each bus.
GATES = SarLogicDevices(
    gated_n_w=0.3, gated_p_w=0.6, gated_l=0.13, held_n_w=0.3, held_p_w=0.6, held_l=0.3,
    keeper_w=0.3, keeper_l=0.3, register_pull_w=1.0, late_p_w=2.0, advance_l=0.5, late_n_l=0.3,
    clock_n_w=1.0, clock_p_w=2.0, header_w=8.0, header_l=0.13, decouple_w=4.0, decouple_l=4.0,
    settle_starve_l=4.0, settle_cap_w=2.0, settle_cap_l=3.0, timeout_starve_l=4.0, timeout_cap_w=2.0,
    timeout_cap_l=3.0)

# DELAY ELEMENT
# Rising delay of the delay element at the gated widths, a 4 um starving NMOS and a gate capacitor
# 3 um long, 2 and 8 um wide, at each point of benches/characterise/delay.sp. The delay is linear in
# the capacitor's width between and past the two, within 1 % at 3, 6 and 12 um at slow_hot.
DELAY_STARVE_L = 4.0
DELAY_CAP_L = 3.0
DELAY_CAP_WIDTHS = (2.0, 8.0)
DELAY_NS = {
    "tt": (4.9083, 16.7608),
    "slow_hot": (8.5418, 29.0873),
    "fast_cold": (3.20517, 10.9831),
    "slow_cold": (5.56852, 18.3251),
}
DELAY_POINTS = {"tt": "tt", "slow_hot": "ss, 1.08 V, 125 C", "fast_cold": "ff, 1.32 V, -40 C",
                "slow_cold": "ss, 1.08 V, -40 C"}

# TIMING
# The comparator's latch needs CLK low for 12 ns between decisions at the slow-cold crossing, since
# its inner nodes recover only through the cross-coupled NMOS (doc/comparator.md, Operation). The DAC
# settles to a quarter LSB within the cdac sizing's allowance at slow_hot.
COMPARATOR_RESET = 12e-9
COMPARATOR_RESET_POINT = "slow_cold"
DAC_SETTLING_POINT = "slow_hot"
TIMEOUT_POINT = "slow_hot"
WIDTH_GRID = 0.01

# A capacitor wider than this is drawn in equal fingers, which keeps its active within LU.b of the
# row's tie
MAX_FINGER = 10.0


@dataclass(frozen=True)
class Requirement:
    name: str
    point: str
    delay: float
    cap_w: float


@dataclass(frozen=True)
class SarLogicSizing:
    devices: SarLogicDevices
    dac_settling: float
    window: float
    conversion: float
    bits: int
    settle: tuple
    timeout: Requirement
    settle_binding: Requirement
    clamped: tuple

    def settle_delays(self):
        return {point: delay_at(point, self.devices.settle_cap_w) for point in DELAY_NS}

    def timeout_delays(self):
        return {point: delay_at(point, self.devices.timeout_cap_w) for point in DELAY_NS}

    @property
    def every_timeout(self):
        """Conversion time at the time-out's point when every comparison times out, gates not counted."""
        point = self.timeout.point
        return self.bits * (delay_at(point, self.devices.settle_cap_w) + delay_at(point, self.devices.timeout_cap_w))


def delay_at(point, cap_w):
    """Rising delay in s of the element with a capacitor cap_w um wide, straight through the two widths."""
    small, large = DELAY_NS[point]
    narrow, wide = DELAY_CAP_WIDTHS
    return (small + (large - small) * (cap_w - narrow) / (wide - narrow)) * 1e-9


def width_for(point, delay):
    """Narrowest capacitor on the grid whose delay at point reaches delay."""
    small, large = DELAY_NS[point]
    narrow, wide = DELAY_CAP_WIDTHS
    exact = narrow + (delay * 1e9 - small) * (wide - narrow) / (large - small)
    return math.ceil(round(exact / WIDTH_GRID, 6)) * WIDTH_GRID


def size_sar_logic(spec, cdac, comparator, kit):
    """Delay elements from the DAC's settling, the comparator's reset and its window."""
    narrowest = kit.narrowest_finger

    # SETTLING DELAY
    # The clock's low phase holds at least the settling delay, which must cover the comparator's
    # reset at its point and the DAC's settling at slow_hot. The wider capacitor binds.
    dac_settling = cdac_sizing.SETTLING_MARGIN * cdac.time_constant * math.log(
        2 ** (spec.adc.bits - 1) / cdac_sizing.SETTLING_ERROR_LSB)
    settle = (
        Requirement("comparator reset", COMPARATOR_RESET_POINT, COMPARATOR_RESET,
                    width_for(COMPARATOR_RESET_POINT, COMPARATOR_RESET)),
        Requirement("DAC settling", DAC_SETTLING_POINT, dac_settling, width_for(DAC_SETTLING_POINT, dac_settling)),
    )
    binding = max(settle, key=lambda requirement: (requirement.cap_w, requirement.name))

    # TIME-OUT
    # The time-out lets a comparison run for the comparator's whole window at slow_hot.
    timeout = Requirement("comparator window", TIMEOUT_POINT, comparator.window,
                          width_for(TIMEOUT_POINT, comparator.window))

    clamped = tuple(requirement.name for requirement in (binding, timeout) if requirement.cap_w < narrowest)
    settle_w, settle_fingers = _fingers(max(binding.cap_w, narrowest))
    timeout_w, timeout_fingers = _fingers(max(timeout.cap_w, narrowest))
    devices = replace(GATES, settle_starve_l=DELAY_STARVE_L, settle_cap_l=DELAY_CAP_L, settle_cap_w=settle_w,
                      settle_cap_fingers=settle_fingers, timeout_starve_l=DELAY_STARVE_L, timeout_cap_l=DELAY_CAP_L,
                      timeout_cap_w=timeout_w, timeout_cap_fingers=timeout_fingers)
    return SarLogicSizing(devices=devices, dac_settling=dac_settling, window=comparator.window,
                          conversion=spec.adc.conversion_ns * 1e-9, bits=spec.adc.bits, settle=settle,
                          timeout=timeout, settle_binding=binding, clamped=clamped)


def _fingers(width):
    """Total width on the grid of every finger, and the fingers, none wider than MAX_FINGER."""
    fingers = max(1, math.ceil(round(width / MAX_FINGER, 6)))
    step = WIDTH_GRID * fingers
    return round(math.ceil(round(width / step, 6)) * step, 6), fingers
