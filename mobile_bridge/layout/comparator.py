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
                  ("load_p", "load_n"), ("ready_down_p", "ready_down_n"), ("out_p_down", "out_n_down")]
    nmos_pairs = [pair for pair in nmos_pairs if pair[0] in names]

    # Input pair as ABBA halves when the fingers split evenly, else side by side
    pair = circuit.device("pair_p")
    if pair.fingers % 2 == 0:
        half = pair.fingers // 2
        left = [Slot("pair_n", half), Slot("pair_p", half)]
        right = [Slot("pair_n", half, mirror=True), Slot("pair_p", half, mirror=True)]
    else:
        left = [Slot("pair_p")]
        right = [Slot("pair_n", mirror=True)]
    left += [Slot(first) for first, _ in pmos_pairs] + [Slot("enable_up_c")]
    right += [Slot(second, mirror=True) for _, second in pmos_pairs] + [Slot("clock_up")]
    pmos = Row(left=tuple(reversed(left)), middle=Slot("tail"), right=tuple(right))

    left = [Slot(first) for first, _ in nmos_pairs]
    left += [Slot("enable_down_n"), Slot("enable_down_p"), Slot("enable_down_c")]
    right = [Slot(second, mirror=True) for _, second in nmos_pairs] + [Slot("clock_down")]
    nmos = Row(left=tuple(reversed(left)), middle=Slot("hold"), right=tuple(right))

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
