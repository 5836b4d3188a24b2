import math
from dataclasses import dataclass

import klayout.db

from ..netlist.cdac import SIDES, cdac_ports, input_port, top_net
from ..sizing.cdac import STRAP_UM
from .devices import mos, pin, via_stack

# Spacing in um kept by the builder
EDGE = 1.0
RAIL_HEIGHT = 0.8
ROW_GAP = 0.4
STACK_BAND = 2.0
BUS_GAP = 2.0
BUS_HEIGHT = 3.0
DEVICE_GAP = 0.6
FILLER = 1.0
GDS_ARRAY = 32767
BAR_HEIGHT = 1.0


def pins(sizing):
    directions = {}
    for port in cdac_ports(sizing):
        if port == "VDDA":
            directions[port] = ("INOUT", "POWER")
        elif port == "VSS":
            directions[port] = ("INOUT", "GROUND")
        elif port.startswith("TOP"):
            directions[port] = ("INOUT", "ANALOG")
        else:
            directions[port] = ("INPUT", "SIGNAL")
    return directions


# RULES IN NANOMETRES

class _Rules:
    def __init__(self, kit):
        def nm(name):
            return round(kit.rule(name) * 1000)

        self.grid = round(kit.grid * 1000)
        self.via = nm("V2.a")
        self.endcap = nm("V2.c1")
        self.wire = self.via + 2 * self.endcap
        self.shortest = self.up(math.ceil(kit.rule("M3.d") * 1e6 / self.wire))
        self.metal_space = max(nm("M2.b"), nm("M3.b"))
        # Every sheet is wider than M5.e's width, so sheets keep M5.e's space and not M5.b's
        self.plate_space = nm("M5.e")
        self.wide_plate_space = nm("M5.f")
        self.wide_plate_width = nm("M5.f_w")
        self.mim_space = nm("MIM.b")
        self.enclosure = nm("MIM.c")
        self.top_via = nm("TV1.a")
        self.top_via_space = nm("TV1.b")
        self.top_via_inside = nm("MIM.d")
        self.top_via_cover = nm("TV1.d")
        self.strap = round(STRAP_UM * 1000)

        # Every strap starts TV1.d below the lowest TopVia1, which sits MIM.d above its MIM's foot
        self.strap_start = self.top_via_inside - self.top_via_cover
        self.top_space = nm("TM1.b")
        self.well = nm("NW.c")
        self.well_over_tap = nm("NW.e")
        self.rail = round(RAIL_HEIGHT * 1000)
        self.row_gap = round(ROW_GAP * 1000)
        self.edge = round(EDGE * 1000)
        self.stack_band = round(STACK_BAND * 1000)
        self.bus_gap = round(BUS_GAP * 1000)
        self.bus = round(BUS_HEIGHT * 1000)
        self.filler = round(FILLER * 1000)
        self.bar = round(BAR_HEIGHT * 1000)
        self.device_gap = round(DEVICE_GAP * 1000)
        self.stack = self.up(max(self.wire, math.isqrt(round(kit.rule("M5.d") * 1e6)) + 1, 2 * self.wire))

    def up(self, value):
        return -(-value // self.grid) * self.grid

    def down(self, value):
        return value // self.grid * self.grid


def _um(box):
    return klayout.db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def _nm(box):
    return klayout.db.Box(round(box.left * 1000), round(box.bottom * 1000),
                          round(box.right * 1000), round(box.top * 1000))


def _insert(cell, kit, layer, box):
    cell.shapes(cell.layout().layer(*kit.layer(layer))).insert(_um(box))


# TILE COLUMNS

@dataclass(frozen=True)
class Column:
    cell: klayout.db.Cell
    plate: klayout.db.Box
    strap: klayout.db.Box | None
    mims: tuple


def draw_column(layout, kit, name, mim_w, mim_l, count, plate_width=None, rules=None, first_l=None):
    """MIMs of one element on a shared Metal5 sheet, centred on x = 0 with the sheet's foot at y = 0.

    Each MIM has one column of TopVia1 under a TopMetal1 strap of the narrowest width, which starts
    just below the first MIM and ends at the top of the sheet, where the bus extension takes over.
    A sheet wider than the MIMs gives every column of the array the same outline."""
    rules = rules or _Rules(kit)
    cell = layout.create_cell(name)
    width, length = round(mim_w * 1000), round(mim_l * 1000)
    half = width // 2
    if width % (2 * rules.grid):
        raise ValueError(f"{name}: MIM width {mim_w} um does not centre on the grid")
    sheet = width + 2 * rules.enclosure if plate_width is None else round(plate_width * 1000)
    if sheet < width + 2 * rules.enclosure or sheet % (2 * rules.grid):
        raise ValueError(f"{name}: a sheet {sheet / 1000} um wide does not enclose a MIM {mim_w} um wide on the grid")
    pitch = length + rules.mim_space
    first_length = length if first_l is None else round(first_l * 1000)
    mims = []
    for index in range(count):
        bottom = rules.enclosure + index * pitch
        mims.append(klayout.db.Box(-half, bottom, half, bottom + (first_length if index == 0 else length)))
    plate = klayout.db.Box(-sheet // 2, 0, sheet // 2, mims[-1].top + rules.enclosure)
    _insert(cell, kit, "Metal5", plate)
    cuts = []
    for box in mims:
        _insert(cell, kit, "MIM", box)
        rows = _top_vias(rules, box.height())
        if rows < 1:
            raise ValueError(f"{name}: no TopVia1 fits in a MIM {mim_l} um long")

        # The first row sits as low as it can, so that every column's strap starts alike
        for row in range(rows):
            y = box.bottom + rules.top_via_inside + row * (rules.top_via + rules.top_via_space)
            cuts.append(klayout.db.Box(-rules.top_via // 2, y, rules.top_via // 2, y + rules.top_via))
    for cut in cuts:
        _insert(cell, kit, "TopVia1", cut)
    strap = klayout.db.Box(-rules.strap // 2, mims[0].bottom + rules.strap_start, rules.strap // 2, plate.top)
    _insert(cell, kit, "TopMetal1", strap)
    return Column(cell=cell, plate=plate, strap=strap, mims=tuple(mims))


def _top_vias(rules, side):
    """How many TopVia1 fit in a row across a MIM side, each MIM.d inside it."""
    room = side - 2 * rules.top_via_inside
    return (room + rules.top_via_space) // (rules.top_via + rules.top_via_space)


def draw_attenuator(layout, kit, name, attenuator, rules=None):
    """Equal MIMs side by side on one Metal5 sheet, a TopVia1 row along the top of each under a
    TopMetal1 strip that the bus extension continues. Centred on x = 0, the sheet's foot at y = 0."""
    rules = rules or _Rules(kit)
    cell = layout.create_cell(name)
    width, length = round(attenuator.mim_w * 1000), round(attenuator.mim_l * 1000)
    total = attenuator.mims * width + (attenuator.mims - 1) * rules.mim_space
    left = -(total // 2) // rules.grid * rules.grid
    mims = []
    for index in range(attenuator.mims):
        x = left + index * (width + rules.mim_space)
        mims.append(klayout.db.Box(x, rules.enclosure, x + width, rules.enclosure + length))
    plate = klayout.db.Box(mims[0].left - rules.enclosure, 0, mims[-1].right + rules.enclosure,
                           mims[0].top + rules.enclosure)
    _insert(cell, kit, "Metal5", plate)
    strips = []
    for box in mims:
        _insert(cell, kit, "MIM", box)
        room = box.width() - 2 * rules.top_via_inside
        count = _top_vias(rules, box.width())
        used = count * rules.top_via + (count - 1) * rules.top_via_space
        start = box.left + rules.top_via_inside + (room - used) // 2 // rules.grid * rules.grid
        y = box.top - rules.top_via_inside - rules.top_via
        for index in range(count):
            x = start + index * (rules.top_via + rules.top_via_space)
            _insert(cell, kit, "TopVia1", klayout.db.Box(x, y, x + rules.top_via, y + rules.top_via))
        strip = klayout.db.Box(start - rules.top_via_cover, y - rules.top_via_cover,
                               start + used + rules.top_via_cover, plate.top)
        _insert(cell, kit, "TopMetal1", strip)
        strips.append(strip)
    strap = klayout.db.Box(strips[0].left, strips[0].bottom, strips[-1].right, plate.top)
    if len(strips) > 1:
        _insert(cell, kit, "TopMetal1", klayout.db.Box(strips[0].right, strips[0].bottom + rules.strap,
                                                      strips[-1].left, plate.top))
    return Column(cell=cell, plate=plate, strap=strap, mims=tuple(mims))


# DRIVERS

@dataclass(frozen=True)
class Driver:
    cell: klayout.db.Cell
    bbox: klayout.db.Box
    gate: klayout.db.Point
    output: klayout.db.Point
    high_bottom: int
    straps: tuple
    wells: tuple


def draw_driver(layout, kit, name, n_w, n_fingers, p_w=None, p_fingers=None, l=0.13, rules=None,
                high_bottom=None):
    """An inverter (or a lone NMOS switch when p_w is None) with its output column at x = 0.

    The NMOS source bar sits at y = 0; the PMOS, flipped, starts at high_bottom so that every driver
    of a row shares its rails. straps are the source bars that the row joins to its rails."""
    rules = rules or _Rules(kit)
    cell = layout.create_cell(name)
    scratch = layout.create_cell(f"{name}_probe")
    probe = mos(scratch, kit, "nmos", n_w, l, n_fingers, 0, 0)
    layout.delete_cell(scratch.cell_index())
    drain_x = _nm(probe.drain).center().x
    left = -drain_x
    low = mos(cell, kit, "nmos", n_w, l, n_fingers, left / 1000, 0)
    gate_low = _nm(low.gate)
    drain_low = _nm(low.drain)
    straps = [("VSS", _nm(low.source))]
    wells = []
    output_top = drain_low.center().y
    if p_w is not None:
        if high_bottom is None:
            high_bottom = _nm(low.bbox).top + rules.row_gap
        high = mos(cell, kit, "pmos", p_w, l, p_fingers, left / 1000, high_bottom / 1000, flip=True)
        gate_high = _nm(high.gate)
        drain_high = _nm(high.drain)
        straps.append(("VDDA", _nm(high.source)))
        wells.append(_nm(high.active))

        # gates joined on Metal2, drains on Metal3
        _insert(cell, kit, "Metal2", klayout.db.Box(gate_low.left, gate_low.bottom, gate_low.right, gate_high.top))
        gate = klayout.db.Point(gate_low.center().x, (gate_low.top + gate_high.bottom) // 2 // 5 * 5)
        output_top = drain_high.center().y
        _via(cell, kit, rules, klayout.db.Point(0, drain_high.center().y), "Via2")
        _insert(cell, kit, "Metal3", klayout.db.Box(-rules.wire // 2, drain_low.center().y, rules.wire // 2,
                                                   drain_high.center().y))
    else:
        gate = gate_low.center()
    _via(cell, kit, rules, klayout.db.Point(0, drain_low.center().y), "Via2")
    _via(cell, kit, rules, gate, "Via2")
    bbox = klayout.db.Box()
    for index in layout.layer_indexes():
        bbox += cell.bbox_per_layer(index)
    return Driver(cell=cell, bbox=bbox, gate=gate, output=klayout.db.Point(0, output_top),
                  high_bottom=high_bottom, straps=tuple(straps), wells=tuple(wells))


def _via(cell, kit, rules, point, cut):
    """One cut with a square pad of the wire's width on the metals below and above it."""
    below, above = {"Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}[cut]
    pad = rules.wire
    box = klayout.db.Box(point.x - pad // 2, point.y - pad // 2, point.x - pad // 2 + pad, point.y - pad // 2 + pad)
    _insert(cell, kit, below, box)
    _insert(cell, kit, above, box)
    size = rules.via
    _insert(cell, kit, cut, klayout.db.Box(point.x - size // 2, point.y - size // 2,
                                           point.x - size // 2 + size, point.y - size // 2 + size))


# HALF ARRAY

@dataclass
class _Slot:
    kind: str
    name: str
    column: Column
    driver: Driver | None
    x: int = 0

    def extents(self):
        found = {"Metal5": (self.column.plate.left, self.column.plate.right)}
        if self.column.strap is not None:
            found["TopMetal1"] = (self.column.strap.left, self.column.strap.right)
        if self.driver is not None:
            found["devices"] = (self.driver.bbox.left, self.driver.bbox.right)
        return found


@dataclass(frozen=True)
class Half:
    cell: klayout.db.Cell
    width: int
    height: int
    rails: dict
    well: tuple
    bus: klayout.db.Box
    inputs: dict
    selects: dict


def _gaps(rules):
    return {"Metal5": rules.plate_space, "TopMetal1": rules.top_space, "devices": rules.device_gap}


def _plate_gap(rules, *plates):
    wide = max(plate.width() for plate in plates) > rules.wide_plate_width
    return rules.wide_plate_space if wide else rules.plate_space


def draw_half(layout, kit, sizing, rules=None):
    """One side of the DAC from the centre line at x = 0 outward: attenuators, then the element
    columns in the sizing's order, each above its driver."""
    rules = rules or _Rules(kit)
    half = layout.create_cell("cdac_half")

    # CELLS
    columns = {}
    drivers = {}
    low_sizes = {(element.driver.n_w, element.driver.l, element.driver.n_fingers)
                 for element in sizing.elements if element.driver}
    low_sizes |= {(attenuator.switch_w, 0.13, attenuator.switch_fingers) for attenuator in sizing.attenuators}
    low_heights = []
    for w, l, fingers in low_sizes:
        probe = layout.create_cell("cdac_probe")
        low_heights.append(_nm(mos(probe, kit, "nmos", w, l, fingers, 0, 0).bbox).height())
        layout.delete_cell(probe.cell_index())
    high_bottom = max(low_heights, default=0) + rules.row_gap

    # Every element column has the same sheet width, so that each sees the same neighbours
    widest = max(sizing.tile_size(element.tile)[0] for element in sizing.elements)
    sheet = widest * 1000 + 2 * rules.enclosure
    sheet = -(-round(sheet) // (2 * rules.grid)) * 2 * rules.grid

    slots = []
    for attenuator in sizing.attenuators:
        column = draw_attenuator(layout, kit, f"cdac_{attenuator.name}", attenuator, rules)
        switch = draw_driver(layout, kit, f"cdac_select{attenuator.multiple}", attenuator.switch_w,
                             attenuator.switch_fingers, rules=rules)
        slots.append(_Slot("attenuator", attenuator.select, column, switch))
    for element in sizing.elements:
        key = (element.tile, element.tiles, element.first_l)
        if key not in columns:
            w, l = sizing.tile_size(element.tile)
            columns[key] = draw_column(layout, kit, f"cdac_{element.tile}_column_{element.tiles}", w, l,
                                       element.tiles, sheet / 1000, rules, element.first_l)
        driver = None
        if element.driver:
            size = element.driver
            dkey = (size.n_w, size.n_fingers, size.p_w, size.p_fingers, size.l)
            if dkey not in drivers:
                drivers[dkey] = draw_driver(layout, kit, f"cdac_driver_{len(drivers) + 1}", size.n_w,
                                            size.n_fingers, size.p_w, size.p_fingers, size.l, rules, high_bottom)
            driver = drivers[dkey]
        slots.append(_Slot("element", element.name, columns[key], driver))

    # A strap over a VSS sheet at each end of the elements gives the first and last the same neighbours
    edge = Column(cell=None, plate=klayout.db.Box(-sheet // 2, 0, sheet // 2, rules.enclosure),
                  strap=klayout.db.Box(-rules.strap // 2, rules.enclosure + rules.strap_start,
                                       rules.strap // 2, rules.enclosure + rules.strap_start), mims=())
    first = len(sizing.attenuators)
    slots[first:first] = [_Slot("edge", "inner", edge, None)]
    slots.append(_Slot("edge", "outer", edge, None))

    # PLACEMENT ALONG X
    gaps = _gaps(rules)
    previous = None
    for slot in slots:
        extents = slot.extents()
        if previous is None:
            # The first sheet faces its mirror image across the centre line
            gaps["Metal5"] = _plate_gap(rules, slot.column.plate)
            x = max(-(-gaps[layer] // 2) - low for layer, (low, _) in extents.items())
        else:
            before = previous.extents()
            gaps["Metal5"] = _plate_gap(rules, slot.column.plate, previous.column.plate)
            x = max(previous.x + before[layer][1] + gaps[layer] - low
                    for layer, (low, _) in extents.items() if layer in before)
            x = max([x] + [previous.x + max(high for _, high in before.values()) + rules.plate_space
                           - min(low for low, _ in extents.values())])
        slot.x = rules.up(x)
        previous = slot
    outer = previous.x + previous.column.plate.right + rules.wide_plate_space + rules.stack // 2
    outer = rules.up(max(outer, previous.x + max(high for _, high in previous.extents().values())
                         + rules.device_gap + rules.stack // 2))
    width = rules.up(outer + rules.stack // 2 + rules.edge)

    # HEIGHTS
    tracks = [rules.edge // 2 + index * (rules.wire + rules.metal_space) for index in range(len(sizing.attenuators))]
    vss_bottom = rules.up(max(tracks, default=0) + rules.wire + rules.metal_space + rules.edge // 2)
    vss_top = vss_bottom + rules.rail
    low_bottom = vss_top + rules.row_gap
    high_top = max((low_bottom + driver.bbox.top for driver in drivers.values()), default=low_bottom)
    high_top = max([high_top] + [low_bottom + slot.driver.bbox.top for slot in slots if slot.driver])
    vdd_bottom = rules.up(high_top + rules.row_gap)
    vdd_top = vdd_bottom + rules.rail
    stack_y = vdd_top + rules.stack_band // 2
    column_bottom = vdd_top + rules.stack_band
    plate_top = column_bottom + max(slot.column.plate.top for slot in slots)
    fill_top = plate_top + rules.wide_plate_space + rules.filler + rules.bar
    bus_bottom = fill_top + rules.bus_gap
    bus_top = bus_bottom + rules.bus
    height = bus_top + rules.edge

    # SLOTS
    stack_cell = layout.create_cell("cdac_stack")
    via_stack(stack_cell, kit, _um(klayout.db.Box(-rules.stack // 2, -rules.stack // 2,
                                                  rules.stack - rules.stack // 2, rules.stack - rules.stack // 2)),
              "Metal3", "Metal5")
    inputs = {}
    selects = {}
    for slot in slots:
        x = slot.x
        plate = slot.column.plate
        if slot.column.cell is not None:
            half.insert(klayout.db.CellInstArray(slot.column.cell.cell_index(), klayout.db.Trans(x, column_bottom)))
        strap = slot.column.strap
        _insert(half, kit, "TopMetal1", klayout.db.Box(x + strap.left, column_bottom + strap.top,
                                                      x + strap.right, bus_bottom + rules.strap))

        # VSS filler under the strap from the element's sheet to the bar
        if slot.kind != "attenuator":
            bottom = column_bottom if slot.kind == "edge" else column_bottom + plate.top + _plate_gap(rules, plate)
            _insert(half, kit, "Metal5", klayout.db.Box(x + plate.left, bottom, x + plate.right, fill_top))
        if slot.kind == "edge":
            continue
        stack = klayout.db.Box(x - rules.stack // 2, stack_y - rules.stack // 2,
                               x - rules.stack // 2 + rules.stack, stack_y - rules.stack // 2 + rules.stack)
        if slot.driver is None:
            # dummy: bottom plate straight down to the VSS rail
            rail = klayout.db.Box(x - rules.stack // 2, vss_bottom, x - rules.stack // 2 + rules.stack, vss_top)
            _insert(half, kit, "Metal5", klayout.db.Box(rail.left, rail.bottom, rail.right, column_bottom))
            via_stack(half, kit, _um(rail), "Metal2", "Metal5")
            continue
        _insert(half, kit, "Metal5", klayout.db.Box(stack.left, stack.bottom, stack.right, column_bottom))
        half.insert(klayout.db.CellInstArray(stack_cell.cell_index(), klayout.db.Trans(x, stack_y)))
        driver = slot.driver
        half.insert(klayout.db.CellInstArray(driver.cell.cell_index(), klayout.db.Trans(x, low_bottom)))
        output_y = low_bottom + driver.output.y
        _insert(half, kit, "Metal3", klayout.db.Box(x - rules.wire // 2, output_y, x + rules.wire // 2, stack.bottom))
        for net, bar in driver.straps:
            bar = bar.moved(klayout.db.Vector(x, low_bottom))
            if net == "VSS":
                _insert(half, kit, "Metal2", klayout.db.Box(bar.left, vss_top, bar.right, bar.bottom))
            else:
                _insert(half, kit, "Metal2", klayout.db.Box(bar.left, bar.top, bar.right, vdd_bottom))
        gate = klayout.db.Point(x + driver.gate.x, low_bottom + driver.gate.y)
        if slot.kind == "attenuator":
            index = len(selects)
            track = tracks[index]
            stub = klayout.db.Box(gate.x - rules.wire // 2, track - rules.wire // 2, gate.x + rules.wire // 2, gate.y)
            selects[slot.name] = (gate.x, track)
        else:
            stub = klayout.db.Box(gate.x - rules.wire // 2, 0, gate.x + rules.wire // 2, gate.y)
            inputs[slot.name] = stub
        _insert(half, kit, "Metal3", stub)

    # VSS BAR
    # The fillers meet in a bar under the bus, which comes down to the VSS rail beyond the last column.
    bar_left = slots[len(sizing.attenuators)].x + slots[len(sizing.attenuators)].column.plate.left
    _insert(half, kit, "Metal5", klayout.db.Box(bar_left, fill_top - rules.bar, outer + rules.stack // 2, fill_top))
    rail = klayout.db.Box(outer - rules.stack // 2, vss_bottom, outer + rules.stack // 2, vss_top)
    _insert(half, kit, "Metal5", klayout.db.Box(rail.left, rail.bottom, rail.right, fill_top))
    via_stack(half, kit, _um(rail), "Metal2", "Metal5")

    bus = klayout.db.Box(rules.up(-(-rules.top_space // 2)), bus_bottom, width - rules.edge, bus_top)
    _insert(half, kit, "TopMetal1", bus)
    wells = [well.moved(klayout.db.Vector(slot.x, low_bottom)) for slot in slots if slot.driver
             for well in slot.driver.wells]
    well_bottom = min((well.bottom for well in wells), default=vdd_bottom) - rules.well
    return Half(cell=half, width=width, height=height,
                rails={"VSS": (vss_bottom, vss_top), "VDDA": (vdd_bottom, vdd_top)},
                well=(rules.down(well_bottom), vdd_top + rules.well_over_tap), bus=bus, inputs=inputs,
                selects=selects)


# WHOLE CELL

def draw_cdac(layout, kit, sizing, name="cdac"):
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"layout: database unit {layout.dbu} um, not 0.001 um")
    rules = _Rules(kit)
    half = draw_half(layout, kit, sizing, rules)
    cell = layout.create_cell(name)

    # P to the left of the centre line, mirrored, and N to the right
    transforms = {"P": klayout.db.Trans(klayout.db.Trans.M90, 0, 0), "N": klayout.db.Trans(0, 0)}
    for side in SIDES:
        cell.insert(klayout.db.CellInstArray(half.cell.cell_index(), transforms[side]))
    left, right = -half.width, half.width

    # RAILS AND WELL
    for net, (bottom, top) in half.rails.items():
        strip = klayout.db.Box(left + rules.edge // 2, bottom, right - rules.edge // 2, top)
        _rail(layout, cell, kit, "ptap" if net == "VSS" else "ntap", strip)
        pin(cell, kit, "Metal2", _um(strip), net)
    well_bottom, well_top = half.well
    _insert(cell, kit, "NWell", klayout.db.Box(left + rules.edge // 2 - rules.well_over_tap, well_bottom,
                                              right - rules.edge // 2 + rules.well_over_tap, well_top))

    # SELECT LINES
    # The switches of both sides share one line a sensitivity bit, on Metal4 below the rails.
    for select, (x, track) in half.selects.items():
        line = klayout.db.Box(-x - rules.wire // 2, track - rules.wire // 2, x + rules.wire // 2,
                              track - rules.wire // 2 + rules.wire)
        for end in (-x, x):
            _via(cell, kit, rules, klayout.db.Point(end, track), "Via3")
        pin(cell, kit, "Metal4", _um(line), select)

    # PINS
    for side in SIDES:
        trans = transforms[side]
        pin(cell, kit, "TopMetal1", _um(half.bus.transformed(trans)), top_net(side))
        for element, stub in half.inputs.items():
            box = stub.transformed(trans)
            end = klayout.db.Box(box.left, box.bottom, box.right, box.bottom + rules.shortest)
            pin(cell, kit, "Metal3", _um(end), input_port(element, side))

    boundary = klayout.db.Box(left, 0, right, half.height)
    _insert(cell, kit, "prBoundary", boundary)
    cell.transform(klayout.db.Trans(-left, 0))
    return cell


def _rail(layout, cell, kit, kind, strip):
    """A tap along the whole strip with Metal1 and Metal2 over it. The contacts and Via1 are arrays
    of one cut, since a rail of a wide DAC holds hundreds of thousands of them."""
    def nm(name):
        return round(kit.rule(name) * 1000)

    for layer in ("Activ", "Metal1", "Metal2"):
        _insert(cell, kit, layer, strip)
    if kind == "ptap":
        _insert(cell, kit, "pSD", strip.enlarged(nm("pSD.c1")))
    else:
        _insert(cell, kit, "NWell", strip.enlarged(nm("NW.e")))
    for cut, size, space, enclosure in (("Cont", nm("Cnt.a"), nm("Cnt.b"), nm("Cnt.c")),
                                        ("Via1", nm("V1.a"), nm("V1.b"), nm("V1.c1"))):
        pitch = size + space
        columns = (strip.width() - 2 * enclosure + space) // pitch
        rows = (strip.height() - 2 * enclosure + space) // pitch
        if rows > 2:
            raise ValueError(f"rail: {rows} rows of {cut} would need the kit's wider array space")
        used_x = columns * pitch - space
        used_y = rows * pitch - space
        x = strip.left + (strip.width() - used_x) // 2 // 5 * 5
        y = strip.bottom + (strip.height() - used_y) // 2 // 5 * 5
        unit = layout.create_cell(f"cdac_{cut.lower()}_{kind}")
        _insert(unit, kit, cut, klayout.db.Box(0, 0, size, size))

        # GDS holds at most 32767 columns in one array
        for start in range(0, columns, GDS_ARRAY):
            count = min(GDS_ARRAY, columns - start)
            cell.insert(klayout.db.CellInstArray(unit.cell_index(), klayout.db.Trans(x + start * pitch, y),
                                                 klayout.db.Vector(pitch, 0), klayout.db.Vector(0, pitch),
                                                 count, rows))


def cdac_layout(sizing, kit):
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    draw_cdac(layout, kit, sizing)
    return layout
