import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from mobile_bridge.layout.cell import Placement, PlacementError, Row, RoutingError, Slot, draw_cell
from mobile_bridge.layout.comparator import SIDES, comparator_layout, comparator_placement, draw_comparator
from mobile_bridge.layout.devices import METALS
from mobile_bridge.netlist.circuit import Circuit, Mim, Mos
from mobile_bridge.netlist.comparator import comparator_circuit
from mobile_bridge.sizing.comparator import size_comparator
from mobile_bridge.spec import load_spec

from drawing import new_layout, region

SPEC = Path(__file__).parents[1] / "specs" / "cdc.toml"

# Left and right halves that the latch and output stages mirror about the axis
MATCHED = [
    ("cross_pp", "cross_pn"), ("precharge_p", "precharge_n"), ("out_p_up", "out_n_up"),
    ("ready_up_p", "ready_up_n"), ("enable_up_p", "enable_up_n"), ("clear_p", "clear_n"),
    ("drive_p", "drive_n"), ("cross_np", "cross_nn"), ("ready_top_p", "ready_top_n"),
    ("ready_bottom_p", "ready_bottom_n"), ("out_p_down", "out_n_down"), ("enable_top_p", "enable_top_n"),
    ("enable_bottom_p", "enable_bottom_n"), ("pair_p", "pair_n"),
]

# Devices without a partner, a finger either side of the axis
CENTRED = ["hold", "clock_up", "clock_down", "enable_up_c", "enable_down_c"]


@pytest.fixture(scope="module")
def devices(kit):
    return size_comparator(load_spec(SPEC), kit).devices


@pytest.fixture(scope="module")
def circuit(devices):
    return comparator_circuit(devices)


@pytest.fixture(scope="module")
def drawn(kit, devices):
    # The layout must outlive the test, as Drawn keeps its cell but not the layout
    layout = new_layout()
    yield draw_comparator(layout, devices, kit)


def labels(cell, kit):
    """Each label on a metal's pin purpose in the cell itself, with its metal and spot."""
    found = []
    for metal in METALS:
        index = cell.layout().find_layer(*kit.layer(metal, "pin"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.text_pos))
    return found


def assert_pins(cell, kit, circuit):
    found = labels(cell, kit)
    assert sorted(name for name, _, _ in found) == sorted(circuit.ports)
    for name, metal, spot in found:
        probe = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
        for purpose in ("pin", "drawing"):
            assert not region(cell, kit, metal, purpose).interacting(probe).is_empty(), (name, metal, purpose)


def gates(cell, kit):
    return (region(cell, kit, "Activ") & region(cell, kit, "GatPoly")).merged()


def encloses(outer, inner):
    return outer + inner == outer


def mirrored(box, axis):
    return db.DBox(round(2 * axis - box.right, 3), box.bottom, round(2 * axis - box.left, 3), box.top)


# DRAWN COMPARATOR

def test_layout_is_one_flat_cell(kit, devices):
    layout = comparator_layout(devices, kit)
    assert [cell.name for cell in layout.each_cell()] == ["comparator"]
    assert layout.top_cell().child_cells() == 0


def test_every_port_has_a_labelled_pin(kit, circuit, drawn):
    assert_pins(drawn.cell, kit, circuit)
    for name, metal, _ in labels(drawn.cell, kit):
        assert drawn.pins[name][0] == metal


def test_pins_reach_their_sides(drawn):
    for port, side in SIDES.items():
        _, box = drawn.pins[port]
        edge = box.left if side == "left" else box.right
        assert edge == pytest.approx(getattr(drawn.boundary, side)), port
    for rail in ("VDDA", "VSS"):
        _, box = drawn.pins[rail]
        assert (box.left, box.right) == pytest.approx((drawn.boundary.left, drawn.boundary.right))


def test_boundary_encloses_every_shape(kit, drawn):
    cell = drawn.cell
    boundary = region(cell, kit, "prBoundary")
    assert boundary.count() == 1 and boundary.is_box()
    assert boundary.bbox().to_dtype(cell.layout().dbu) == drawn.boundary
    assert drawn.boundary.left == 0 and drawn.boundary.bottom == 0
    for index in cell.layout().layer_indexes():
        assert encloses(drawn.boundary, cell.dbbox_per_layer(index)), cell.layout().get_info(index)


def test_every_edge_is_on_the_grid(kit, drawn):
    cell = drawn.cell
    grid = round(kit.grid / cell.layout().dbu)
    count = 0
    for index in cell.layout().layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [shape.text_pos]
            else:
                points = list(shape.polygon.each_point_hull())
            for point in points:
                assert point.x % grid == 0 and point.y % grid == 0, (cell.layout().get_info(index), shape)
            count += 1
    assert count > 1000


def test_same_sizes_give_the_same_bytes(kit, devices, tmp_path):
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    written = []
    for name in ("first.gds", "second.gds"):
        comparator_layout(devices, kit).write(str(tmp_path / name), options)
        written.append((tmp_path / name).read_bytes())
    assert written[0] == written[1]


def test_gates_match_the_circuit(kit, circuit, drawn):
    cell = drawn.cell
    transistors = [device for device in circuit.devices if isinstance(device, Mos)]
    found = gates(cell, kit)
    well = region(cell, kit, "NWell")
    for kind, inside in (("pmos", found & well), ("nmos", found - well)):
        wanted = [device for device in transistors if device.kind == kind]
        assert inside.count() == sum(device.fingers for device in wanted), kind
        assert inside.area() * 1e-6 == pytest.approx(sum(device.w * device.l for device in wanted), abs=1e-6)

    # Each part's own active holds its share of the fingers
    parts = {}
    for part in drawn.parts:
        device = circuit.device(part.device)
        parts[part.device] = parts.get(part.device, 0) + part.fingers
        under = found & db.Region(part.active.to_itype(cell.layout().dbu))
        assert under.count() == part.fingers, part.device
        share = device.w * device.l * part.fingers / device.fingers
        assert under.area() * 1e-6 == pytest.approx(share, abs=1e-6), part.device
        assert all(round(polygon.bbox().width() * 1e-3, 3) == device.l for polygon in under.each())
    assert parts == {device.name: device.fingers for device in transistors}


def test_mims_match_the_circuit(kit, circuit, drawn):
    capacitors = {device.name: device for device in circuit.devices if isinstance(device, Mim)}
    dielectric = region(drawn.cell, kit, "MIM")
    assert dielectric.count() == len(capacitors) == len(drawn.capacitors)
    for name, box in drawn.capacitors.items():
        assert (box.width(), box.height()) == pytest.approx((capacitors[name].w, capacitors[name].l))
        assert (db.Region(box.to_itype(0.001)) - dielectric).is_empty()


def test_matched_halves_mirror_about_the_axis(drawn):
    boxes = {}
    for part in drawn.parts:
        boxes.setdefault(part.device, []).append(part.bbox)
    for first, second in MATCHED:
        assert sorted(mirrored(box, drawn.axis) for box in boxes[first]) == sorted(boxes[second]), first
    left, right = drawn.capacitors["integrate_p"], drawn.capacitors["integrate_n"]
    assert mirrored(left, drawn.axis) == right
    for name in CENTRED:
        assert len(boxes[name]) == 2
        assert sorted(mirrored(box, drawn.axis) for box in boxes[name]) == sorted(boxes[name]), name

    # Each side holds one half of each input device
    assert len(boxes["pair_p"]) == 2
    assert sorted(box.center().x < drawn.axis for box in boxes["pair_p"]) == [False, True]


# CHANNEL

def rows_of(drawn):
    """Each track's row in pitches from the lowest, shields as VSS."""
    pitch = min(b.center().y - a.center().y for a, b in zip(sorted(tracks(drawn), key=lambda box: box.bottom),
                                                             sorted(tracks(drawn), key=lambda box: box.bottom)[1:])
                if b.center().y > a.center().y)
    lowest = min(box.center().y for box in tracks(drawn))
    found = {}
    for net, box in list(drawn.tracks.items()) + [("VSS", box) for box in drawn.shields]:
        found.setdefault(round((box.center().y - lowest) / pitch), []).append(net)
    return found


def tracks(drawn):
    return list(drawn.tracks.values()) + list(drawn.shields)


def test_mirror_pairs_share_their_spans(circuit, drawn):
    for first, second in circuit.mirror_pairs:
        left, right = drawn.tracks[first], drawn.tracks[second]
        assert (left.width(), left.height()) == pytest.approx((right.width(), right.height())), first
        if left.right < drawn.axis:
            assert mirrored(left, drawn.axis).left == pytest.approx(right.left), first
        else:
            assert (left.left, left.right) == pytest.approx((right.left, right.right)), first
            assert left.left + left.right == pytest.approx(2 * drawn.axis), first


def test_nests_lie_between_shields(circuit, drawn):
    rows = rows_of(drawn)
    where = {net: row for row, nets in rows.items() for net in nets}
    for nest in circuit.mirrors:
        nets = [net for pair in nest for net in pair]
        low, high = min(where[net] for net in nets), max(where[net] for net in nets)
        assert rows[low - 1] == ["VSS"] and rows[high + 1] == ["VSS"], nest
        inside = {net for row in range(low, high + 1) for net in rows.get(row, [])}
        assert inside == set(nets), nest

        # Pairs wrap around the innermost, each the same distance from the nest's middle
        for first, second in nest:
            assert where[first] + where[second] == low + high, (first, second)


def test_input_verticals_mirror_about_the_axis(kit, drawn):
    # Over each half of the pair left of the axis, the Metal5 must be the mirror image of what lies
    # over its partner; the lower input's verticals were one pitch longer, which coupled it more to TAIL
    fold = db.Trans(round(2 * drawn.axis * 1000), 0) * db.Trans.M90
    metal5 = region(drawn.cell, kit, "Metal5")
    halves = [part.bbox for part in drawn.parts if part.device in ("pair_p", "pair_n") and part.bbox.right < drawn.axis]
    assert len(halves) == 2
    for half in halves:
        window = db.Region(db.DBox(half.left, 0, half.right, drawn.boundary.top).to_itype(drawn.cell.layout().dbu))
        assert not (metal5 & window).is_empty()
        assert ((metal5 & window).transformed(fold) ^ (metal5 & window.transformed(fold))).is_empty()


def test_latch_nest_is_wrapped_around_its_nodes(drawn):
    rows = rows_of(drawn)
    order = [net for row in sorted(rows) for net in rows[row] if net in ("OUTP", "QP", "QN", "OUTN")]
    assert order == ["OUTP", "QP", "QN", "OUTN"]
    where = {net: row for row, nets in rows.items() for net in nets}
    assert where["QN"] - where["QP"] == 2


def test_nodes_that_stay_on_one_side_share_a_row(drawn):
    rows = rows_of(drawn)
    for nets in rows.values():
        if "XP" in nets:
            assert sorted(nets) == sorted(["XP", "XN", "RDYMP", "RDYMN", "ENM2P", "ENM2N"])
            break
    else:
        raise AssertionError("XP has no row")


# OTHER SIZES

@pytest.mark.parametrize("change", [
    # The MIMs grow three times, past the width of the PMOS row, so that they set the cell's width
    pytest.param(lambda devices: {"pair_w": 2 * devices.pair_w, "integration_side": 3 * devices.integration_side},
                 id="pair_doubled_mim_tripled"),
    pytest.param(lambda devices: {"pair_fingers": 13, "pair_w": 33.8}, id="odd_pair"),
    pytest.param(lambda devices: {"load_w": 2.0, "load_l": 0.5, "load_fingers": 2}, id="latch_load"),
])
def test_other_sizes_draw_with_every_pin(kit, devices, drawn, change):
    resized = dataclasses.replace(devices, **change(devices))
    circuit = comparator_circuit(resized)
    layout = new_layout()
    other = draw_comparator(layout, resized, kit)

    assert_pins(other.cell, kit, circuit)
    transistors = [device for device in circuit.devices if isinstance(device, Mos)]
    assert gates(other.cell, kit).count() == sum(device.fingers for device in transistors)
    assert region(other.cell, kit, "MIM").count() == 2
    assert encloses(other.boundary, other.cell.dbbox())
    if resized.integration_side > devices.integration_side:
        assert other.boundary.width() > drawn.boundary.width()
        assert other.boundary.height() > drawn.boundary.height()


# PLACEMENT ERRORS

def swap(row, device, replacement):
    """The row with the device's first slot replaced, or dropped when the replacement is None.

    A callable replacement is given the old slot.
    """
    def new(slot):
        return replacement(slot) if callable(replacement) else replacement

    if row.middle is not None and row.middle.device == device:
        return dataclasses.replace(row, middle=new(row.middle))
    for side in ("left", "right"):
        slots = list(getattr(row, side))
        for index, slot in enumerate(slots):
            if slot.device == device:
                slots[index:index + 1] = [] if replacement is None else [new(slot)]
                return dataclasses.replace(row, **{side: tuple(slots)})
    raise AssertionError(f"{device} is in no slot")


def in_pmos(device, replacement):
    return lambda placement: dataclasses.replace(placement, pmos=swap(placement.pmos, device, replacement))


def in_nmos(device, replacement):
    return lambda placement: dataclasses.replace(placement, nmos=swap(placement.nmos, device, replacement))


def with_mims(*names):
    return lambda placement: dataclasses.replace(placement, mims=names)


def with_sides(**sides):
    return lambda placement: dataclasses.replace(placement, sides=sides)


@pytest.mark.parametrize("edit, name", [
    pytest.param(in_pmos("tail", Slot("tail_spare")), "tail_spare", id="unknown_transistor"),
    pytest.param(with_mims("integrate_p", "integrate_n", "integrate_spare"), "integrate_spare", id="unknown_mim"),
    pytest.param(in_pmos("cross_pp", None), "cross_pp", id="pmos_left_out"),
    pytest.param(in_nmos("cross_np", None), "cross_np", id="nmos_left_out"),
    pytest.param(in_nmos("clock_down", None), "clock_down", id="nmos_half_left_out"),
    pytest.param(with_mims("integrate_p"), "integrate_n", id="mim_left_out"),
    pytest.param(with_mims("integrate_p", "integrate_n", "integrate_p"), "integrate_p", id="mim_twice"),
    pytest.param(in_pmos("tail", Slot("tail", 0)), "tail", id="no_fingers"),
    pytest.param(in_pmos("tail", Slot("tail", 3)), "tail", id="too_many_fingers"),
    pytest.param(in_pmos("tail", Slot("tail", 1.0)), "tail", id="float_fingers"),
    pytest.param(in_pmos("tail", Slot("tail", "1")), "tail", id="text_fingers"),
    pytest.param(in_pmos("tail", Slot("tail", True)), "tail", id="boolean_fingers"),
    pytest.param(in_pmos("tail", Slot("tail", mirror="yes")), "tail", id="text_mirror"),
    pytest.param(in_pmos("tail", "tail"), "tail", id="bare_name"),
    pytest.param(in_pmos("pair_p", lambda slot: Slot("pair_p", slot.fingers - 1)), "pair_p", id="parts_short"),
    pytest.param(in_pmos("pair_p", lambda slot: Slot("pair_p", slot.fingers + 1)), "pair_p", id="parts_over"),
    pytest.param(in_pmos("pair_n", Slot("pair_n")), "pair_n", id="whole_and_parts"),
    pytest.param(in_nmos("cross_np", Slot("tail")), "tail", id="wrong_row"),
    pytest.param(in_pmos("tail", Slot("integrate_p")), "integrate_p", id="mim_in_a_row"),
    pytest.param(with_sides(DP="left"), "DP", id="side_for_inner_net"),
    pytest.param(with_sides(VSS="left"), "VSS", id="side_for_rail"),
    pytest.param(with_sides(INP="up"), "INP", id="unknown_side"),
])
def test_bad_placement_names_the_device(kit, circuit, edit, name):
    layout = new_layout()
    with pytest.raises(PlacementError, match=rf"\b{name}\b"):
        draw_cell(layout, kit, circuit, edit(comparator_placement(circuit)))
    assert layout.cells() == 0


def test_parts_that_add_up_draw(kit, circuit):
    placement = comparator_placement(circuit)
    row = placement.pmos

    def shift(slots, step):
        return tuple(dataclasses.replace(slot, fingers=slot.fingers + step) if slot.device == "pair_p" else slot
                     for slot in slots)

    row = dataclasses.replace(row, left=shift(row.left, -1), right=shift(row.right, 1))
    placement = dataclasses.replace(placement, pmos=row)
    layout = new_layout()
    drawn = draw_cell(layout, kit, circuit, placement)
    halves = sorted(part.fingers for part in drawn.parts if part.device == "pair_p")
    assert sum(halves) == circuit.device("pair_p").fingers and halves[0] < halves[1]


# GENERIC ROWS

def inverter(drain):
    return Circuit("inverter", ("A", "Y", "VDDA", "VSS"), (
        Mos("down", "nmos", drain, "A", "VSS", "VSS", 1.0, 0.13),
        Mos("up", "pmos", "Y", "A", "VDDA", "VDDA", 2.0, 0.13, 2),
    ))


INVERTER = Placement(nmos=Row(middle=Slot("down")), pmos=Row(middle=Slot("up")))


# MIRROR PAIRS

def buffers(mirrors):
    """Two inverters side by side, A to Y and B to Z."""
    return Circuit("buffers", ("A", "B", "Y", "Z", "VDDA", "VSS"), (
        Mos("down_a", "nmos", "Y", "A", "VSS", "VSS", 1.0, 0.13),
        Mos("down_b", "nmos", "Z", "B", "VSS", "VSS", 1.0, 0.13),
        Mos("up_a", "pmos", "Y", "A", "VDDA", "VDDA", 1.0, 0.13),
        Mos("up_b", "pmos", "Z", "B", "VDDA", "VDDA", 1.0, 0.13),
    ), mirrors)


BUFFERS = Placement(nmos=Row(left=(Slot("down_a"),), right=(Slot("down_b", mirror=True),)),
                    pmos=Row(left=(Slot("up_a"),), right=(Slot("up_b", mirror=True),)))


@pytest.mark.parametrize("mirrors, message", [
    pytest.param(((),), "an empty nest", id="empty_nest"),
    pytest.param(((("A", "A"),),), "is not two different nets", id="same_net"),
    pytest.param(((("A", "B", "Y"),),), "is not two different nets", id="three_nets"),
    pytest.param(((("A", "C"),),), "no device touches: C", id="unknown_net"),
    pytest.param(((("A", "B"),), (("A", "Y"),)), "more than one mirror pair: A", id="net_twice"),
])
def test_bad_mirrors_are_refused(mirrors, message):
    with pytest.raises(ValueError, match=message):
        buffers(mirrors)


def test_a_circuit_finds_each_nets_partner():
    circuit = buffers(((("A", "B"), ("Y", "Z")),))
    assert circuit.mirror_pairs == (("A", "B"), ("Y", "Z"))
    assert [circuit.mirror(net) for net in ("A", "B", "Z", "VSS")] == ["B", "A", "Y", "VSS"]


@pytest.mark.parametrize("mirrors, sides, error, name", [
    pytest.param(((("A", "VSS"),),), {}, RoutingError, "VSS", id="rail_in_pair"),
    pytest.param(((("A", "B"),),), {"A": "left", "B": "left"}, PlacementError, "A", id="pins_on_one_side"),
])
def test_bad_mirror_placement_is_refused(kit, mirrors, sides, error, name):
    layout = new_layout()
    placement = dataclasses.replace(BUFFERS, sides=sides)
    with pytest.raises(error, match=rf"\b{name}\b"):
        draw_cell(layout, kit, buffers(mirrors), placement)
    assert layout.cells() == 0


def test_mirrored_buffers_draw_between_shields(kit):
    # Each net stays on its own side, so each nest takes one row, and a shield lies between them
    circuit = buffers(((("A", "B"),), (("Y", "Z"),)))
    layout = new_layout()
    drawn = draw_cell(layout, kit, circuit, dataclasses.replace(BUFFERS, sides={"A": "left", "B": "right"}))
    rows = rows_of(drawn)
    assert [sorted(rows[row]) for row in sorted(rows)] == [["VSS"], ["A", "B"], ["VSS"], ["Y", "Z"], ["VSS"]]
    assert drawn.boundary.width() / 2 == pytest.approx(drawn.axis)
    assert mirrored(drawn.tracks["Y"], drawn.axis) == drawn.tracks["Z"]
    assert_pins(drawn.cell, kit, circuit)


def test_cell_without_mims_draws(kit):
    layout = new_layout()
    circuit = inverter("Y")
    drawn = draw_cell(layout, kit, circuit, INVERTER)
    assert drawn.cell.name == "inverter" and drawn.capacitors == {}
    assert_pins(drawn.cell, kit, circuit)
    assert gates(drawn.cell, kit).count() == 3


def test_failed_drawing_leaves_no_cell_behind(kit):
    layout = new_layout()
    layout.create_cell("kept")
    with pytest.raises(RoutingError, match="^down: its drain is on VDDA"):
        draw_cell(layout, kit, inverter("VDDA"), INVERTER)
    assert [cell.name for cell in layout.each_cell()] == ["kept"]


def test_coarse_database_unit_is_refused(kit):
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(ValueError, match="database unit"):
        draw_cell(layout, kit, inverter("Y"), INVERTER)


def test_second_cell_of_a_name_is_refused(kit):
    layout = new_layout()
    draw_cell(layout, kit, inverter("Y"), INVERTER)
    with pytest.raises(PlacementError, match="^inverter: the layout already holds a cell of that name$"):
        draw_cell(layout, kit, inverter("Y"), INVERTER)
    assert [cell.name for cell in layout.each_cell()] == ["inverter"]


def test_parallel_mims_and_wide_tail_draw(kit, devices):
    # Two MIMs a side, and a tail that would stand 40 um tall in one finger, past LU.a from the well tie
    resized = dataclasses.replace(devices, integration_count=2, tail_w=40.0, tail_fingers=4)
    circuit = comparator_circuit(resized)
    layout = new_layout()
    drawn = draw_comparator(layout, resized, kit)

    assert_pins(drawn.cell, kit, circuit)
    names = ["integrate_n_1", "integrate_n_2", "integrate_p_1", "integrate_p_2"]
    assert sorted(drawn.capacitors) == names
    assert region(drawn.cell, kit, "MIM").count() == 4
    assert sum(part.fingers for part in drawn.parts if part.device == "tail") == 4
