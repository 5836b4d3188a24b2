import math
from dataclasses import dataclass

from ..spec import BoundError
from . import bridge, dac
from .comparator_devices import ComparatorDevices
from .physics import BOLTZMANN, kelvin

# DEVICE FACTS AT SLOW_HOT
#
# Read off the kit's models at ss and 125 C by the decks in benches/characterise/, which
# `python3 -m mobile_bridge.check.characterise run` runs and compares with these values. They hold
# for sg13_lv_pmos at L = 0.13 um with its body at VDDA, the way the input pair is drawn.
PAIR_GM_ID = 16.1               # gm/ID at the current density below
PAIR_CURRENT_DENSITY = 1.41e-6  # A per um of width
PAIR_VSG = 0.51                 # V at that density, 0.45 V source to body
PAIR_GAMMA = 1.24               # white drain noise 4 kT gamma gm from .noise at that point
TAIL_CURRENT_DENSITY = 13.7e-6  # A per um of a 1 um long PMOS, gate at VSS, 0.45 V across it

# LATCH FACTS AT SLOW_HOT
#
# The latch takes over when the preamplifier outputs reach about an NMOS threshold. Its gain
# from the comparator input to the latch input, found by offset referral (an offset in series
# with one latch gate, bisected against the input), is 5.09; divided by gm/ID it gives the
# effective integration swing. The latch's own noise behaves as kT on an effective capacitance
# that grows with the latch scale, 31.7 fF a unit at scale 3, from the kit's channel noise of the
# six latch devices summed over a linearised decision. The unit value falls as the latch grows
# (28.3 fF at scale 4 and 26.4 fF at scale 5 in earlier runs of the deck), so it holds only at
# the scale the sizing picks. The sum leaves out 1/f noise, which the noise bench will include.
TAKEOVER_GAIN = 5.09
LATCH_UNIT_CAPACITANCE = 31.7e-15
TAKEOVER_LEVEL = 0.39           # V on DP and DN when the latch starts to pull QP and QN
END_LEVEL = 0.556               # V on DP and DN when the released tail stops them

# TIMING
#
# Each bit of a conversion is shared by the comparator, the SAR logic and DAC settling. Logic and
# settling are allowed 12 ns at slow_hot until the adc cell measures them; the nominal design
# reaches the take-over level in a quarter of the comparator's window so that a 0.1 LSB input
# resolves within half of it.
LOGIC_AND_SETTLING = 12e-9
INTEGRATION_SHARE = 0.25

# Latch noise may take a quarter of the noise power, the preamplifier the rest.
LATCH_SHARE = 0.25

MIN_PAIR_FINGER = 3.0

# Widest finger drawn. A taller device would push the short ones in its row past LU.a or LU.b from
# the row's tie.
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


def size_comparator(spec, kit):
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
    side_current = capacitance * TAKEOVER_LEVEL / integration_time
    tail_current = 2 * side_current
    headroom = vdda - (vcm + PAIR_VSG)

    # DEVICES
    clamps = []
    narrowest = kit.narrowest_finger
    pair_w = _grid(side_current / PAIR_CURRENT_DENSITY)
    pair_fingers = 2 * max(1, math.ceil(pair_w / MIN_PAIR_FINGER / 2))
    pair_w, pair_fingers = _fingers("pair", pair_w, narrowest, clamps, pair_fingers)
    tail_w, tail_fingers = _fingers("tail", _grid(tail_current / TAIL_CURRENT_DENSITY), narrowest, clamps)
    cross_w, cross_fingers = _fingers("cross", 1.0 * scale, narrowest, clamps)
    precharge_w, precharge_fingers = _fingers("precharge", max(0.5, _grid(scale / 3)), narrowest, clamps)

    devices = ComparatorDevices(
        tail_w=tail_w, tail_l=1.0, tail_fingers=tail_fingers,
        hold_w=1.0, hold_l=0.13,
        pair_w=pair_w, pair_l=0.13, pair_fingers=pair_fingers,
        clear_w=1.0, clear_l=0.13,
        integration_side=side, integration_count=count,
        drive_w=2.0 * scale, drive_fingers=scale, latch_l=0.13,
        cross_n_w=cross_w, cross_p_w=cross_w, cross_fingers=cross_fingers,
        precharge_w=precharge_w, precharge_fingers=precharge_fingers,
        load_w=0.0, load_l=1.0, load_fingers=1,
        logic_n_w=0.5, logic_p_w=1.0, logic_l=0.13,
    )

    # both sides charge on past the take-over level until the resolved latch releases the tail
    energy = 2 * capacitance * END_LEVEL * vdda
    return ComparatorSizing(
        corner=hot.name, temp_c=hot.temp_c, vdda=vdda, lsb=lsb, target_sigma=target, vcm=vcm,
        ccore=ccore, window=window, integration_time=integration_time, gain=TAKEOVER_GAIN,
        swing=swing, preamp_sigma=preamp_sigma(hot.temp_c, capacitance), latch_sigma=latch,
        latch_scale=scale, latch_capacitance=scale * LATCH_UNIT_CAPACITANCE,
        integration_capacitance=capacitance, noise_capacitance=noise_c, headroom=headroom,
        side_current=side_current, tail_current=tail_current, energy=energy, binding=binding,
        clamps=tuple(clamps), devices=devices,
    )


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
