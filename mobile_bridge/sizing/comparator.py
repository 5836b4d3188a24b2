import math
from dataclasses import dataclass

from ..spec import BoundError
from . import bridge, dac
from .comparator_devices import ComparatorDevices
from .physics import BOLTZMANN, kelvin
from .tail import TAIL_TABLE, TailTableError, read_tail_table

# DEVICE FACTS AT SLOW_HOT
#
# Read off the kit's models at ss and 125 C by the decks in benches/characterise/, which
# `python3 -m mobile_bridge.check.characterise run` runs and compares with these values. They hold
# for sg13_lv_pmos at L = 0.13 um with its body at VDDA, the way the input pair is drawn.
PAIR_GM_ID = 16.1               # gm/ID at the current density below
PAIR_CURRENT_DENSITY = 1.41e-6  # A per um of width
PAIR_VSG = 0.51                 # V at that density, 0.45 V source to body
PAIR_GAMMA = 1.24               # white drain noise 4 kT gamma gm from .noise at that point

# LATCH FACTS AT SLOW_HOT
#
# The latch takes over when the preamplifier outputs reach about an NMOS threshold. Its gain
# from the comparator input to the latch input, found by offset referral (an offset in series
# with one latch gate, bisected against the input), is 5.53; divided by gm/ID it gives the
# effective integration swing. Gain and levels were read by takeover.sp on the comparator that
# these values size, and they move with the tail current, since a faster preamplifier carries DP
# and DN further before the latch answers. The latch's own noise behaves as kT on an effective
# capacitance that grows with the latch scale, 31.7 fF a unit at scale 3, from the kit's channel
# noise of the six latch devices summed over a linearised decision. The unit value falls as the
# latch grows (28.3 fF at scale 4 and 26.4 fF at scale 5 in earlier runs of the deck), so it holds
# only at scale 3. The sum leaves out 1/f noise, which the noise bench will include.
TAKEOVER_GAIN = 5.53
LATCH_UNIT_CAPACITANCE = 31.7e-15
TAKEOVER_LEVEL = 0.47           # V on DP and DN when the latch starts to pull QP and QN
END_LEVEL = 0.748               # V on DP and DN when the released tail stops them

# TIMING
#
# Each bit of a conversion is shared by the comparator, the SAR logic and DAC settling. Logic and
# settling are allowed 12 ns at slow_hot until the adc cell measures them; the nominal design
# reaches the take-over level in a quarter of the comparator's window so that a 0.1 LSB input
# resolves within half of it.
LOGIC_AND_SETTLING = 12e-9
INTEGRATION_SHARE = 0.25

# CROSSING
#
# The tail has its least headroom at the highest 1x common mode with ss devices at 1.08 V and
# -40 C, the slow-cold crossing, where the cold pair's source-gate voltage leaves the tail in triode.
# The tail table (tail.toml, from benches/characterise/tail.sp) gives the tail's current there and
# at the lowest 4x common mode at slow_hot, and the wider of the two tails that each point needs is
# drawn. The latch takes over later when cold, at 0.54 V on DP and DN (crossing.sp).
#
# The share is what the cell needs, not what the MIM alone suggests. By the MIM, 0.16 of the window
# is 2.9 ns to take-over, where crossing.sp finds 4.8 ns on the schematic, since the tail node
# charges first, the pair's drains load DP and DN and the tail current falls as they rise. The
# extracted cell on the 1x top plates then resolves 0.1 LSB in 7.8 ns (offset bench), inside half
# the window.
CROSSING_TAKEOVER_LEVEL = 0.54
CROSSING_SHARE = 0.16
CROSSING = "slow_cold"

# Latch noise may take a quarter of the noise power, the preamplifier the rest.
LATCH_SHARE = 0.25

# The latch is drawn at five units at least, more than its noise share needs at the default
# specification, for speed at the crossing. On the extracted cell on the 1x top plates at ss, 1.08 V
# and -40 C, READY followed DP's 0.5 V by 2.7 ns with three units and by 2.2 ns with five.
LATCH_SCALE_MIN = 5

# Widest finger drawn. A taller device would push the short ones in its row past LU.a or LU.b from
# the row's tie. Wide devices take as few fingers as this allows, since each finger is a device of
# the extracted netlist and ngspice spends most of a decision evaluating devices.
MAX_FINGER = 10.0


@dataclass(frozen=True)
class ComparatorSizing:
    corner: str
    temp_c: float
    vdda: float
    lsb: float
    target_sigma: float
    vcm: float
    ccore: float
    window: float
    integration_time: float
    gain: float
    swing: float
    preamp_sigma: float
    latch_sigma: float
    latch_scale: int
    latch_capacitance: float
    integration_capacitance: float
    noise_capacitance: float
    headroom: float
    high_vcm: float
    crossing_time: float
    hot_tail_current: float
    crossing_tail_current: float
    tail_binding: str
    operating_points: tuple
    side_current: float
    tail_current: float
    energy: float
    binding: str
    clamps: tuple
    devices: ComparatorDevices

    @property
    def sigma(self):
        return math.hypot(self.preamp_sigma, self.latch_sigma)

    @property
    def sigma_lsb(self):
        return self.sigma / self.lsb


def preamp_sigma(temp_c, capacitance, gm_id=PAIR_GM_ID, gamma=PAIR_GAMMA, gain=TAKEOVER_GAIN):
    """Input-referred sigma of the integrating preamplifier: 4 kT gamma / ((gm/ID) C Vt)."""
    swing = gain / gm_id
    return math.sqrt(4 * BOLTZMANN * kelvin(temp_c) * gamma / (gm_id * capacitance * swing))


def latch_sigma(temp_c, scale, gain=TAKEOVER_GAIN):
    """Latch noise referred to the comparator input: kT / C_latch over the take-over gain."""
    capacitance = scale * LATCH_UNIT_CAPACITANCE
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / capacitance) / gain


@dataclass(frozen=True)
class OperatingPoint:
    """Tail current and the pair's current density at one point of the tail table and one common mode."""
    point: str
    common_mode: str
    vcm: float
    tail_current: float
    pair_density: float


def size_comparator(spec, kit, table=TAIL_TABLE):
    hot = max(spec.corners, key=lambda corner: corner.temp_c)
    vdda = spec.supply.vdd_min
    sensitivity = max(spec.adc.sensitivities)
    lsb = spec.adc.lsb(vdda, sensitivity)
    target = spec.budget.comparator_noise_lsb * lsb

    # lowest common mode at the highest sensitivity
    unit = dac.unit_capacitor(spec, kit)
    ccore = dac.core_capacitance(spec, unit)
    vcm = bridge.lowest_common_mode(spec, sensitivity * ccore, vdda).vcm

    # latch scale first, then the integration capacitance from what is left
    # The scale comes from a closed form, since a tight budget asks for one too large to count up to.
    latch_allowed = math.sqrt(LATCH_SHARE) * target
    exact = BOLTZMANN * kelvin(hot.temp_c) / (LATCH_UNIT_CAPACITANCE * (latch_allowed * TAKEOVER_GAIN) ** 2)
    scale = max(1, math.ceil(round(exact, 9)))
    while latch_sigma(hot.temp_c, scale) > latch_allowed:
        scale += 1
    scale = max(scale, LATCH_SCALE_MIN)
    latch = latch_sigma(hot.temp_c, scale)
    preamp_allowed = math.sqrt(target ** 2 - latch ** 2)
    swing = TAKEOVER_GAIN / PAIR_GM_ID
    noise_c = 4 * BOLTZMANN * kelvin(hot.temp_c) * PAIR_GAMMA / (PAIR_GM_ID * swing * preamp_allowed ** 2)

    # the MIMs carry the capacitance, several in parallel past MIM.g; the kit minimum only binds for a loose budget
    count, side = dac.parallel_mims(kit, noise_c)
    binding = "noise at slow_hot, lowest 4x common mode"
    if count == 1 and side <= dac.smallest_legal_side(kit):
        binding = "kit minimum MIM"
    capacitance = count * kit.mim_capacitance(side, side)

    # integration current from the timing budget
    # Work in whole picoseconds so that a budget of exactly ten times the logic share gives no window.
    window_ps = round(spec.adc.conversion_ns * 1e3 / spec.adc.bits) - round(LOGIC_AND_SETTLING * 1e12)
    if window_ps <= 0:
        raise BoundError(
            f"adc.conversion_ns: conversion budget of {spec.adc.conversion_ns:g} ns leaves no comparator window: "
            f"each of the {spec.adc.bits} bits needs more than the {LOGIC_AND_SETTLING * 1e9:g} ns of logic and "
            f"settling, {spec.adc.bits * LOGIC_AND_SETTLING * 1e9:g} ns in all")
    window = window_ps * 1e-12
    integration_time = INTEGRATION_SHARE * window
    crossing_time = CROSSING_SHARE * window
    headroom = vdda - (vcm + PAIR_VSG)

    # TAIL
    # Each point asks for the current that charges both sides to its take-over level in its time.
    # Common modes are looked up as shares of the supply, since the table's points sit at the
    # kit's supply extremes.
    tail = _tail_table(table, kit)
    low_share = vcm / vdda
    high_vcm = bridge.highest_common_mode(spec, min(spec.adc.sensitivities) * ccore, vdda).vcm
    high_share = high_vcm / vdda
    hot_needed = 2 * capacitance * TAKEOVER_LEVEL / integration_time
    crossing_needed = 2 * capacitance * CROSSING_TAKEOVER_LEVEL / crossing_time
    hot_density = _density(tail, "slow_hot", low_share)
    crossing_density = _density(tail, CROSSING, high_share)
    if crossing_density <= 0:
        raise BoundError(
            f"bridge: the highest 1x common mode of {high_vcm:.3f} V leaves the tail no current at the "
            f"slow-cold crossing (ss, {vdda:g} V, -40 C)")
    hot_w, crossing_w = hot_needed / hot_density, crossing_needed / crossing_density
    tail_binding = "slow_hot at the lowest 4x common mode"
    if crossing_w > hot_w:
        tail_binding = "the slow-cold crossing at the highest 1x common mode"

    # DEVICES
    # The pair keeps its current density at slow_hot and the lowest 4x common mode, whichever point
    # sets the tail, so that gm / ID and the noise stay where the noise sizing put them.
    clamps = []
    narrowest = kit.narrowest_finger
    tail_w, tail_fingers = _fingers("tail", _grid(max(hot_w, crossing_w)), narrowest, clamps)
    tail_current = tail_w * hot_density
    side_current = tail_current / 2
    pair_w = _grid(side_current / PAIR_CURRENT_DENSITY)

    # an even count, so that the pair splits into halves either side of the axis
    pair_fingers = 2 * max(1, math.ceil(round(pair_w / MAX_FINGER / 2, 6)))
    pair_w, pair_fingers = _fingers("pair", pair_w, narrowest, clamps, pair_fingers)
    drive_w, drive_fingers = _fingers("drive", 2.0 * scale, narrowest, clamps)
    cross_w, cross_fingers = _fingers("cross", 1.0 * scale, narrowest, clamps)
    precharge_w, precharge_fingers = _fingers("precharge", max(0.5, _grid(scale / 3)), narrowest, clamps)

    devices = ComparatorDevices(
        tail_w=tail_w, tail_l=tail.tail_l_um, tail_fingers=tail_fingers,
        hold_w=1.0, hold_l=0.13,
        pair_w=pair_w, pair_l=0.13, pair_fingers=pair_fingers,
        clear_w=1.0, clear_l=0.13,
        integration_side=side, integration_count=count,
        drive_w=drive_w, drive_fingers=drive_fingers, latch_l=0.13,
        cross_n_w=cross_w, cross_p_w=cross_w, cross_fingers=cross_fingers,
        precharge_w=precharge_w, precharge_fingers=precharge_fingers,
        load_w=0.0, load_l=1.0, load_fingers=1,
        logic_n_w=0.5, logic_p_w=1.0, logic_l=0.13,
    )

    # CURRENT AND DENSITY AT EVERY POINT
    shares = (("lowest 4x", low_share), ("highest 1x", high_share))
    operating = []
    for point in tail.points:
        for common_mode, share in shares:
            current = tail_w * _density(tail, point.name, share)
            operating.append(OperatingPoint(point=point.name, common_mode=common_mode, vcm=share * point.vdd,
                                            tail_current=current, pair_density=current / 2 / pair_w))

    # both sides charge on past the take-over level until the resolved latch releases the tail
    energy = 2 * capacitance * END_LEVEL * vdda
    return ComparatorSizing(
        corner=hot.name, temp_c=hot.temp_c, vdda=vdda, lsb=lsb, target_sigma=target, vcm=vcm,
        ccore=ccore, window=window, integration_time=integration_time, gain=TAKEOVER_GAIN,
        swing=swing, preamp_sigma=preamp_sigma(hot.temp_c, capacitance), latch_sigma=latch,
        latch_scale=scale, latch_capacitance=scale * LATCH_UNIT_CAPACITANCE,
        integration_capacitance=capacitance, noise_capacitance=noise_c, headroom=headroom,
        high_vcm=high_vcm, crossing_time=crossing_time, hot_tail_current=hot_needed,
        crossing_tail_current=crossing_needed, tail_binding=tail_binding, operating_points=tuple(operating),
        side_current=side_current, tail_current=tail_current, energy=energy, binding=binding,
        clamps=tuple(clamps), devices=devices,
    )


def _tail_table(path, kit):
    tail = read_tail_table(path)
    if tail.kit != kit.name:
        raise TailTableError(f"{path}: the tail table was read on {tail.kit}, not on {kit.name}")
    return tail


def _density(tail, point, share):
    try:
        return tail.density(point, share)
    except TailTableError as error:
        raise BoundError(str(error)) from None


def _fingers(name, width, narrowest, clamps, fingers=None):
    """Total width and fingers, each finger at most MAX_FINGER and at least the kit's narrowest."""
    if fingers is None:
        fingers = max(1, math.ceil(round(width / MAX_FINGER, 6)))
    drawn = _grid(width, 0.01 * fingers)
    if drawn / fingers < narrowest:
        drawn = round(narrowest * fingers, 3)
        clamps.append(
            f"{name}: {width:g} um in {fingers} finger{'s' if fingers > 1 else ''} is drawn {drawn:g} um, "
            f"the kit's narrowest finger of {narrowest:g} um (Act.a, Cnt.a and Cnt.c)")
    return drawn, fingers


def _grid(value, step=0.01):
    return round(math.ceil(round(value / step, 6)) * step, 3)
