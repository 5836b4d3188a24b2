from dataclasses import dataclass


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


# TRIAL SIZES
# The sizes of the first schematic runs at tt (build/study/logic). The delay elements are not yet
# sized from the DAC's settling and the time-out budget, and at tt they give about 2 ns and 5.5 ns,
# far short of what slow_hot needs.
TRIAL_DEVICES = SarLogicDevices(
    gated_n_w=0.3, gated_p_w=0.6, gated_l=0.13, held_n_w=0.3, held_p_w=0.6, held_l=0.3,
    keeper_w=0.3, keeper_l=0.3, register_pull_w=1.0, late_p_w=2.0, advance_l=0.5, late_n_l=0.3,
    clock_n_w=1.0, clock_p_w=2.0, header_w=8.0, header_l=0.13, decouple_w=4.0, decouple_l=4.0,
    settle_starve_l=1.0, settle_cap_w=2.0, settle_cap_l=2.0, timeout_starve_l=3.0, timeout_cap_w=3.0,
    timeout_cap_l=3.0)
