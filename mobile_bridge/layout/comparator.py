import klayout.db

from ..netlist.circuit import Mim
from ..netlist.comparator import comparator_circuit
from .cell import Placement, Row, Slot, draw_cell

PINS = {
    "INP": ("INPUT", "SIGNAL"),
    "INN": ("INPUT", "SIGNAL"),
    "CLK": ("INPUT", "SIGNAL"),
    "HOLD": ("INPUT", "SIGNAL"),
    "OUTP": ("OUTPUT", "SIGNAL"),
    "OUTN": ("OUTPUT", "SIGNAL"),
    "READY": ("OUTPUT", "SIGNAL"),
    "VDDA": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

SIDES = {"INP": "left", "INN": "right", "OUTP": "left", "OUTN": "right"}


def comparator_placement(circuit):
    names = {device.name for device in circuit.devices}

    # Mirror pairs from the axis outward, the P side to the left
    pmos_pairs = [("cross_pp", "cross_pn"), ("precharge_p", "precharge_n"), ("out_p_up", "out_n_up"),
                  ("ready_up_p", "ready_up_n"), ("enable_up_p", "enable_up_n")]
    nmos_pairs = [("clear_p", "clear_n"), ("drive_p", "drive_n"), ("cross_np", "cross_nn"),
                  ("load_p", "load_n"), ("ready_top_p", "ready_top_n"), ("ready_bottom_p", "ready_bottom_n"),
                  ("out_p_down", "out_n_down"), ("enable_top_p", "enable_top_n"),
                  ("enable_bottom_p", "enable_bottom_n")]
    nmos_pairs = [pair for pair in nmos_pairs if pair[0] in names]

    # Input pair in halves when the fingers split evenly, each side holding one half of each, and
    # the P halves the mirror image of the N halves, so that the inputs, drains and sources see the
    # same neighbours. Each input's centroid then sits one half's pitch off the axis, which a common
    # centroid would avoid at the cost of that symmetry.
    pair = circuit.device("pair_p")
    if pair.fingers % 2 == 0:
        half = pair.fingers // 2
        left = [Slot("pair_n", half), Slot("pair_p", half)]
        right_pair = [Slot("pair_p", half, mirror=True), Slot("pair_n", half, mirror=True)]
    else:
        left = [Slot("pair_p")]
        right_pair = [Slot("pair_n", mirror=True)]

    # The clock inverter, the tail enable and the hold device have no partner, so a finger of each
    # sits on either side of the axis, which keeps CLK, CLKB, TAILG and HOLD symmetric about it
    pmos_halves = ["enable_up_c", "clock_up"]
    nmos_halves = ["hold", "enable_down_c", "clock_down"]

    left = [Slot(name, 1) for name in pmos_halves] + [Slot(first) for first, _ in pmos_pairs] + left
    right = [Slot(name, 1, mirror=True) for name in pmos_halves] + [Slot(second, mirror=True) for _, second in pmos_pairs]
    right += right_pair
    pmos = Row(left=tuple(reversed(left)), middle=Slot("tail"), right=tuple(right))

    left = [Slot(name, 1) for name in nmos_halves] + [Slot(first) for first, _ in nmos_pairs]
    right = [Slot(name, 1, mirror=True) for name in nmos_halves]
    right += [Slot(second, mirror=True) for _, second in nmos_pairs]
    nmos = Row(left=tuple(reversed(left)), right=tuple(right))

    mims = tuple(device.name for device in circuit.devices if isinstance(device, Mim))
    return Placement(nmos=nmos, pmos=pmos, mims=mims, sides=SIDES)


def draw_comparator(layout, devices, kit):
    circuit = comparator_circuit(devices)
    return draw_cell(layout, kit, circuit, comparator_placement(circuit), "comparator")


def comparator_layout(devices, kit):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    draw_comparator(layout, devices, kit)
    return layout
