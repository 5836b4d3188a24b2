from dataclasses import dataclass


@dataclass(frozen=True)
class ComparatorDevices:
    """Drawn sizes of the comparator in um; total widths, split into fingers where given."""

    tail_w: float
    tail_l: float
    tail_fingers: int
    hold_w: float
    hold_l: float
    pair_w: float
    pair_l: float
    pair_fingers: int
    clear_w: float
    clear_l: float
    integration_side: float
    integration_count: int
    drive_w: float
    drive_fingers: int
    latch_l: float
    cross_n_w: float
    cross_p_w: float
    cross_fingers: int
    precharge_w: float
    precharge_fingers: int
    load_w: float
    load_l: float
    load_fingers: int
    logic_n_w: float
    logic_p_w: float
    logic_l: float
