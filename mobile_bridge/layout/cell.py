import math
from dataclasses import dataclass, field

import klayout.db

from ..netlist.circuit import Mim as Capacitor
from ..netlist.circuit import Mos
from .devices import mim, mos, pin, tap, via_stack

# Spacing in um kept by the builder; the device primitives leave it to the caller
DEVICE_GAP = 0.6
ROW_GAP = 0.6
RAIL_HEIGHT = 0.8
EDGE = 0.6
STRIP_INSET = 0.3

# A power spine is as wide as the rails, since it feeds the rails of every cell in the column
SPINE_POWER_WIDTH = 0.8

ROUTING = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


class PlacementError(ValueError):
    pass


class RoutingError(ValueError):
    pass


@dataclass(frozen=True)
class Slot:
    device: str
    fingers: int | None = None
    mirror: bool = False

    # Slots of one tile in the two rows start at one distance from the axis, such as a gate's
    # NMOS under its PMOS
    tile: str | None = None


@dataclass(frozen=True)
class Row:
    left: tuple = ()
    middle: Slot | None = None
    right: tuple = ()

    @property
    def slots(self):
        middle = (self.middle,) if self.middle else ()
        return tuple(self.left) + middle + tuple(self.right)


@dataclass(frozen=True)
class Spine:
    """One Metal5 column in the margin left of the devices, with the nets that it carries to the
    cell's top and bottom edges."""
    top: str | None
    bottom: str | None


@dataclass(frozen=True)
class Placement:
    nmos: Row
    pmos: Row
    mims: tuple = ()
    sides: dict = field(default_factory=dict)
    ground: str = "VSS"
    supply: str = "VDDA"

    # Spine columns, left to right, at the same places in every cell built with the same list
    spines: tuple = ()

    # Pitches between the rows of the nets without a partner. Two keep an analog cell's long
    # tracks from coupling; logic can take one.
    track_step: int = 2


@dataclass(frozen=True)
class Part:
    device: str
    fingers: int
    mirror: bool
    bbox: klayout.db.DBox
    active: klayout.db.DBox


@dataclass(frozen=True)
class Drawn:
    cell: klayout.db.Cell
    boundary: klayout.db.DBox
    axis: float
    parts: tuple
    capacitors: dict
    tracks: dict
    shields: tuple
    pins: dict

    # The place of each spine column over the cell's height, whatever it carries
    spines: tuple = ()


# RULES IN NANOMETRES

class _Rules:
    def __init__(self, kit):
        def nm(name):
            return round(kit.rule(name) * 1000)

        self.grid = round(kit.grid * 1000)
        self.via = nm("V2.a")
        enclosure = max(nm("V2.c"), nm("M3.c"))
        self.wire = max(nm("M3.a"), self.via + 2 * enclosure)

        # The kit's rule values hold no Mn.c1, so the metal endcap over a via takes Vn.c1, equal in the rules
        self.cap = self.via // 2 + nm("V2.c1")
        self.space = nm("M3.b")
        self.wide_space = nm("M3.e")
        self.pitch = self.wire + self.space
        self.shortest = self.up(math.ceil(kit.rule("M3.d") * 1e6 / self.wire))
        self.clearance = self.up(max(self.cap, self.wire // 2) + self.space)
        self.pad = nm("TM1.a")
        self.top_space = nm("TM1.b")
        self.plate_space = max(nm("MIM.b"), nm("M5.f"))
        self.well_over_tap = nm("NW.e")
        self.latch_up_p = nm("LU.a")
        self.latch_up_n = nm("LU.b")
        self.device_gap = self.up(round(DEVICE_GAP * 1000))
        self.row_gap = self.up(round(ROW_GAP * 1000))
        self.rail = self.up(round(RAIL_HEIGHT * 1000))
        self.edge = self.up(round(EDGE * 1000))
        self.inset = self.up(round(STRIP_INSET * 1000))
        self.spine_power = self.up(round(SPINE_POWER_WIDTH * 1000))
        self.spine_space = nm("M5.b")
        self.spine_wide_space = nm("M5.e")
        self.spine_rows = -(-(self.spine_space + 2 * self.cap) // self.pitch)
        self.spaces = {layer: nm(f"{rule}.b") for layer, rule in (
            ("Metal2", "M2"), ("Metal3", "M3"), ("Metal4", "M4"), ("Metal5", "M5"), ("TopMetal1", "TM1"))}

    def up(self, value):
        return -(-value // self.grid) * self.grid

    def down(self, value):
        return value // self.grid * self.grid


def _nm(box):
    return klayout.db.Box(round(box.left * 1000), round(box.bottom * 1000),
                          round(box.right * 1000), round(box.top * 1000))


def _um(box):
    return klayout.db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def _square(x, y, side):
    return klayout.db.Box(x - side // 2, y - side // 2, x - side // 2 + side, y - side // 2 + side)


# PARTS

class _Part:
    """One drawn piece of a transistor, first at the origin of a scratch cell and then placed."""

    def __init__(self, layout, kit, rules, device, slot, kind, placement):
        self.device = device
        self.kind = kind
        self.fingers = slot.fingers or device.fingers
        self.mirror = slot.mirror
        self.tile = slot.tile
        self.scratch = layout.create_cell(f"scratch_{device.name}")
        width = round(device.w * self.fingers / device.fingers, 6)
        drawn = mos(self.scratch, kit, kind, width, device.l, self.fingers, 0, 0, flip=kind == "pmos")
        self.local = {terminal: _nm(getattr(drawn, terminal)) for terminal in ("source", "drain", "gate")}
        self.local_active = _nm(drawn.active)
        self.width = _nm(drawn.bbox).width()
        self.height = _nm(drawn.bbox).height()
        self.x = self.y = 0

        rail = placement.ground if kind == "nmos" else placement.supply
        other = placement.supply if kind == "nmos" else placement.ground
        self.routes = {}
        for terminal in ("source", "drain", "gate"):
            net = device.terminals[terminal]
            if net == other:
                raise RoutingError(
                    f"{device.name}: its {terminal} is on {other}, which the {kind} row has no way to reach")
            if net == rail:
                self.routes[terminal] = (net, "strap" if terminal == "source" else "rail")
            else:
                self.routes[terminal] = (net, "track")
        self.columns = self._columns(rules)

    def _columns(self, rules):
        # Earliest deadline first gives each terminal its own vertical when any assignment can
        wanted = []
        for terminal, (net, how) in self.routes.items():
            if how == "strap":
                continue
            box = self.local[terminal]
            wanted.append((rules.down(box.right - rules.wire // 2), rules.up(box.left + rules.wire // 2), terminal))
        columns = {}
        last = None
        for high, low, terminal in sorted(wanted):
            x = low if last is None else max(low, last + rules.pitch)
            if x > high:
                raise RoutingError(
                    f"{self.device.name}: no room for a vertical to its {terminal} "
                    f"beside those of its other terminals")
            columns[terminal] = x
            last = x
        return columns

    @property
    def trans(self):
        if self.mirror:
            return klayout.db.Trans(self.x + self.width, self.y) * klayout.db.Trans.M90
        return klayout.db.Trans(self.x, self.y)

    def box(self, terminal):
        return self.local[terminal].transformed(self.trans)

    @property
    def bbox(self):
        return klayout.db.Box(self.x, self.y, self.x + self.width, self.y + self.height)

    @property
    def active(self):
        return self.local_active.transformed(self.trans)

    def column(self, terminal):
        return self.trans.trans(klayout.db.Point(self.columns[terminal], 0)).x

    def place(self, cell):
        _copy(self.scratch, cell, self.trans)


class _Capacitor:
    def __init__(self, layout, kit, device):
        self.device = device
        self.scratch = layout.create_cell(f"scratch_{device.name}")
        drawn = mim(self.scratch, kit, device.w, device.l, 0, 0)
        self.local = {"top": _nm(drawn.top), "bottom": _nm(drawn.bottom), "mim": _nm(drawn.mim)}
        bbox = _nm(drawn.bbox)
        self.width = bbox.width()
        self.height = bbox.height()
        self.x = self.y = 0

    def box(self, name):
        return self.local[name].moved(klayout.db.Vector(self.x, self.y))

    @property
    def bbox(self):
        return klayout.db.Box(self.x, self.y, self.x + self.width, self.y + self.height)

    def place(self, cell):
        _copy(self.scratch, cell, klayout.db.Trans(self.x, self.y))


def _copy(source, target, trans):
    layout = source.layout()
    for index in layout.layer_indexes():
        for shape in source.shapes(index).each():
            target.shapes(index).insert(shape, trans)
    layout.delete_cell(source.cell_index())


# PLACEMENT CHECK

def _check(circuit, placement):
    drawn = {}
    for kind, row in (("nmos", placement.nmos), ("pmos", placement.pmos)):
        for slot in row.slots:
            if not isinstance(slot, Slot):
                raise PlacementError(f"{kind} row: {slot!r} is not a Slot")
            try:
                device = circuit.device(slot.device)
            except KeyError:
                raise PlacementError(f"{circuit.name}: the placement names no device {slot.device}") from None
            if not isinstance(device, Mos) or device.kind != kind:
                raise PlacementError(f"{slot.device}: not a {kind}, so not in the {kind} row")
            if slot.fingers is not None and (
                    not isinstance(slot.fingers, int) or isinstance(slot.fingers, bool)
                    or slot.fingers < 1 or slot.fingers > device.fingers):
                raise PlacementError(f"{slot.device}: a part of {slot.fingers!r} fingers out of {device.fingers}")
            if not isinstance(slot.mirror, bool):
                raise PlacementError(f"{slot.device}: mirror is {slot.mirror!r}, not True or False")
            if slot.tile is not None and (not isinstance(slot.tile, str) or slot is row.middle):
                raise PlacementError(f"{slot.device}: tile {slot.tile!r} is not a name on a side of the row")
            drawn.setdefault(slot.device, []).append(slot.fingers)

    for device in circuit.devices:
        if isinstance(device, Mos):
            parts = drawn.get(device.name)
            if not parts:
                raise PlacementError(f"{device.name}: in no row of the placement")
            if None in parts and len(parts) > 1:
                raise PlacementError(f"{device.name}: placed whole and in parts")
            if None not in parts and sum(parts) != device.fingers:
                raise PlacementError(
                    f"{device.name}: parts of {'+'.join(map(str, parts))} fingers, not {device.fingers}")
            body = placement.ground if device.kind == "nmos" else placement.supply
            if device.body != body:
                raise PlacementError(f"{device.name}: body on {device.body}, but its row's tie is {body}")
        elif isinstance(device, Capacitor):
            count = placement.mims.count(device.name)
            if count != 1:
                raise PlacementError(f"{device.name}: listed {count} times among the MIMs, not once")
            if device.bottom != placement.ground:
                raise RoutingError(
                    f"{device.name}: bottom plate on {device.bottom}; this builder ties MIM bottoms to "
                    f"{placement.ground} only")
            if device.top in (placement.ground, placement.supply):
                raise RoutingError(f"{device.name}: top plate on the rail {device.top}")
    for name in placement.mims:
        try:
            device = circuit.device(name)
        except KeyError:
            raise PlacementError(f"{circuit.name}: the placement names no MIM {name}") from None
        if not isinstance(device, Capacitor):
            raise PlacementError(f"{name}: listed among the MIMs but not a MIM")
    for port, side in placement.sides.items():
        if port not in circuit.ports or port in (placement.ground, placement.supply):
            raise PlacementError(f"{port}: given a side, but not a signal port of {circuit.name}")
        if side not in ("left", "right"):
            raise PlacementError(f"{port}: side '{side}' is not left or right")
    for first, second in circuit.mirror_pairs:
        for net in (first, second):
            if net in (placement.ground, placement.supply):
                raise RoutingError(f"{net}: a rail in the mirror pair {first}/{second}, which needs a track each")
        sides = (placement.sides.get(first), placement.sides.get(second))
        if sides[0] is not None and sides[0] == sides[1]:
            raise PlacementError(f"{first}, {second}: a mirror pair with both pins on the {sides[0]}")
    step = placement.track_step
    if not isinstance(step, int) or isinstance(step, bool) or step < 1:
        raise PlacementError(f"track_step: {step!r} is not a whole number of pitches of at least 1")
    _check_spines(circuit, placement)


def _check_spines(circuit, placement):
    rails = (placement.ground, placement.supply)
    paired = {net for pair in circuit.mirror_pairs for net in pair}
    tops = {device.top for device in circuit.devices if isinstance(device, Capacitor)}
    for index, spine in enumerate(placement.spines):
        if not isinstance(spine, Spine):
            raise PlacementError(f"spine column {index}: {spine!r} is not a Spine")
        for end in ("top", "bottom"):
            net = getattr(spine, end)
            if net is None:
                continue
            if not isinstance(net, str):
                raise PlacementError(f"spine column {index}: {end} net {net!r} is not a name")
            if net not in circuit.nets and net not in circuit.ports:
                raise PlacementError(
                    f"spine column {index}: {circuit.name} has no device or port on its {end} net {net}")
            if net in paired or net in tops:
                raise RoutingError(
                    f"spine column {index}: {net} is a mirror or MIM net, whose track cannot run out to a spine")

        # Nothing lies below the ground rail or above the supply rail
        if None not in (spine.top, spine.bottom) and spine.top != spine.bottom:
            if spine.top == placement.ground or spine.bottom == placement.supply:
                raise RoutingError(
                    f"spine column {index}: {spine.top} cannot lie above {spine.bottom} in the cell")


# ROWS

def _arrange(parts, row, rules):
    count = len(row.left)
    left = parts[:count]
    middle = parts[count:count + 1] if row.middle else []
    right = parts[count + len(middle):]
    if middle:
        half = rules.down(middle[0].width // 2)
        middle[0].x = -half
        reach = max(half, middle[0].width - half) + rules.device_gap
    else:
        reach = rules.up(rules.device_gap // 2)
    edge = -reach
    for part in reversed(left):
        part.x = edge - part.width
        edge = part.x - rules.device_gap
    edge = reach
    for part in right:
        part.x = edge
        edge += part.width + rules.device_gap


def _align_tiles(rows, placement, rules):
    """Moves parts outward, each side of the axis on its own, until every tile that both rows
    hold starts at one distance from the axis in both."""
    for side in ("left", "right"):
        sequences = {}
        for kind, row in (("nmos", placement.nmos), ("pmos", placement.pmos)):
            count = len(row.left)
            if side == "left":
                sequences[kind] = list(reversed(rows[kind][:count]))
            else:
                sequences[kind] = rows[kind][count + (1 if row.middle else 0):]
        order = {kind: list(dict.fromkeys(part.tile for part in parts if part.tile is not None))
                 for kind, parts in sequences.items()}
        shared = [tile for tile in order["nmos"] if tile in order["pmos"]]
        if shared != [tile for tile in order["pmos"] if tile in order["nmos"]]:
            raise PlacementError(f"{side} of the rows: the tiles shared by both rows come in two orders")
        if not shared:
            continue

        # Distances are measured outward from the axis, to the part's inner edge
        def inner(part):
            return part.x if side == "right" else -part.x - part.width

        def put(part, distance):
            part.x = distance if side == "right" else -distance - part.width

        edge = {kind: inner(parts[0]) for kind, parts in sequences.items() if parts}
        taken = dict.fromkeys(sequences, 0)
        for tile in shared + [None]:
            for kind, parts in sequences.items():
                while taken[kind] < len(parts) and (tile is None or parts[taken[kind]].tile != tile):
                    put(parts[taken[kind]], edge[kind])
                    edge[kind] += parts[taken[kind]].width + rules.device_gap
                    taken[kind] += 1
            if tile is not None:
                start = max(edge.values())
                edge = dict.fromkeys(edge, start)


def _arrange_capacitors(capacitors, rules):
    if not capacitors:
        return
    gaps = []
    for first, second in zip(capacitors, capacitors[1:]):
        margins = (first.bbox.right - first.box("top").right) + (second.box("top").left - second.bbox.left)
        gap = max(rules.plate_space, rules.top_space - margins)
        gaps.append(-(-gap // (2 * rules.grid)) * 2 * rules.grid)
    total = sum(capacitor.width for capacitor in capacitors) + sum(gaps)
    x = -rules.down(total // 2)
    for capacitor, gap in zip(capacitors, gaps + [0]):
        capacitor.x = x
        x += capacitor.width + gap


# WIRING

class _Wiring:
    def __init__(self):
        self.metal = []
        self.cuts = []
        self.known = []

    def wire(self, layer, net, box):
        self.metal.append((layer, net, box))
        self.known.append((layer, net, box))

    def cut(self, layer, x, y, size):
        self.cuts.append((layer, _square(x, y, size)))

    def existing(self, layer, net, box):
        """Metal that a primitive draws, kept only for the short check."""
        self.known.append((layer, net, box))

    def check(self, rules):
        # Every net apart from every other by the layer's space, before anything is drawn
        for layer in ROUTING:
            nets = {}
            for name, net, box in self.known:
                if name == layer:
                    nets.setdefault(net, klayout.db.Region()).insert(box)
            space = rules.spaces[layer]
            names = sorted(nets)
            for index, first in enumerate(names):
                grown = nets[first].merged().sized(space - 1)
                for second in names[index + 1:]:
                    touching = grown.interacting(nets[second])
                    if not touching.is_empty():
                        where = _um(touching.bbox())
                        raise RoutingError(
                            f"{layer}: nets {first} and {second} come closer than {space / 1000} um "
                            f"near {where}")


def _nest_rows(circuit, nets, mim_nets, others, extent, rules, below, track_step):
    """Track rank of every channel net, the ranks of the ground shields, and the spans of the nets
    of a nest that fits one row, with its left nets left of the axis."""
    paired = {net for pair in circuit.mirror_pairs for net in pair}
    rank = {}
    shields = []
    for net in mim_nets:
        if net not in paired:
            rank[net] = len(rank)
    row = len(rank)

    holding = [nest for nest in circuit.mirrors if any(net in mim_nets for pair in nest for net in pair)]
    rest = [nest for nest in circuit.mirrors if nest not in holding]
    sided = {}
    for nest in holding + [None] + rest:
        if nest is None:
            row = _pack(others, nets, extent, rules, rank, row, below, track_step)
            continue
        if not shields or shields[-1] != row - 1:
            shields.append(row)
            row += 1
        spans = _one_row(nest, extent, rules)
        if spans:
            sided.update(spans)
            rank.update(dict.fromkeys(spans, row))
            row += 1
        else:
            step = 2 if len(nest) > 1 else 1
            for net in [first for first, _ in reversed(nest)] + [second for _, second in nest]:
                rank[net] = row
                row += step
            row -= step - 1
        shields.append(row)
        row += 1
    return rank, shields, sided


def _pack(others, nets, extent, rules, rank, row, below, step):
    """Rows step pitches apart for the nets without a partner, shared where their spans allow,
    each net far enough above every net that a spine column holds below it; returns the next
    free row."""
    # Nets are taken from the left, each once the nets below it have their rows, so that without
    # spines this is the first fit of the spans in order of their left ends
    waiting = sorted(others, key=lambda item: (extent(item)[0], nets.index(item)))
    rows = []
    level = {}
    while waiting:
        ready = [net for net in waiting if all(lower in level for lower in below.get(net, ()))]
        if not ready:
            raise RoutingError(
                f"spine columns: no track order puts each top net above its bottom net among "
                f"{', '.join(sorted(waiting))}")
        net = ready[0]
        waiting.remove(net)
        low, high = extent(net)
        apart = -(-rules.spine_rows // step)
        index = max((level[lower] + apart for lower in below.get(net, ())), default=0)
        while index < len(rows) and not all(
                low >= end + rules.space or high + rules.space <= start for start, end in rows[index]):
            index += 1
        while index >= len(rows):
            rows.append([])
        rows[index].append((low, high))
        level[net] = index
        rank[net] = row + step * index
    return row + step * len(rows)


def _one_row(nest, extent, rules):
    """Spans of a nest whose left nets all lie left of the axis and right nets right of it, each
    pair mirrored, when they fit one row without touching; None when they don't."""
    spans = {}
    for first, second in nest:
        low = min(extent(first)[0], -extent(second)[1])
        high = max(extent(first)[1], -extent(second)[0])
        if 2 * high > -rules.space:
            return None
        spans[first] = (low, high)
        spans[second] = (-high, -low)
    ordered = sorted(spans.values())
    for (_, end), (start, _) in zip(ordered, ordered[1:]):
        if start < end + rules.space:
            return None
    return spans


def draw_cell(layout, kit, circuit, placement, name=None):
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"layout: database unit {layout.dbu} um, not 0.001 um")
    name = name or circuit.name
    if layout.has_cell(name):
        raise PlacementError(f"{name}: the layout already holds a cell of that name")
    rules = _Rules(kit)
    _check(circuit, placement)
    ground, supply = placement.ground, placement.supply
    rails = (ground, supply)

    # A failed drawing takes away every cell it made, the half-built top cell too
    before = {cell.cell_index() for cell in layout.each_cell()}
    try:
        rows = {}
        for kind, row in (("nmos", placement.nmos), ("pmos", placement.pmos)):
            rows[kind] = [_Part(layout, kit, rules, circuit.device(slot.device), slot, kind, placement)
                          for slot in row.slots]
            _arrange(rows[kind], row, rules)
        _align_tiles(rows, placement, rules)
        capacitors = [_Capacitor(layout, kit, circuit.device(mim_name)) for mim_name in placement.mims]
        _arrange_capacitors(capacitors, rules)
        return _draw(layout, kit, rules, circuit, placement, rows, capacitors, name, rails)
    except Exception:
        made = [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in before]
        for index in made:
            layout.delete_cell(index)
        raise


def _draw(layout, kit, rules, circuit, placement, rows, capacitors, name, rails):
    ground, supply = rails
    everything = rows["nmos"] + rows["pmos"] + capacitors
    if not everything:
        raise PlacementError(f"{circuit.name}: nothing to draw")

    # The boundary is symmetric about the axis, so that a mirror pair's tracks can share one span
    half_width = max(max(-item.x, item.x + item.width) for item in everything)
    shield_x = rules.up(half_width + rules.clearance)
    cell_right = max(half_width + rules.edge, rules.up(shield_x + rules.wire // 2 + rules.space))
    spine_columns, margin = _spine_columns(placement, rules)
    cell_left = -cell_right - margin
    spine_x = {}
    for spine, (offset, _) in zip(placement.spines, spine_columns):
        for net in dict.fromkeys((spine.top, spine.bottom)):
            if net is not None and net not in rails:
                spine_x.setdefault(net, []).append(cell_left + offset)

    # CHANNEL NETS AND THEIR COLUMNS
    columns = {}
    for kind in ("nmos", "pmos"):
        for part in rows[kind]:
            for terminal, (net, how) in part.routes.items():
                if how == "track":
                    columns.setdefault(net, []).append((part.column(terminal), kind))
    mim_nets = []
    for capacitor in capacitors:
        if capacitor.device.top not in mim_nets:
            mim_nets.append(capacitor.device.top)
    nets = [net for net in circuit.nets if net not in rails and (net in columns or net in mim_nets)]
    nets += [net for net in spine_x if net not in nets]

    def extent(net, extra=()):
        xs = [x for x, _ in columns.get(net, [])] + spine_x.get(net, []) + list(extra)
        low, high = min(xs) - rules.cap, max(xs) + rules.cap
        if net in circuit.ports:
            side = placement.sides.get(net) or ("left" if low + high <= 0 else "right")
            if side == "left":
                low = cell_left
            else:
                high = cell_right
        if high - low < rules.shortest:
            grow = rules.up(-(-(rules.shortest - (high - low)) // 2))
            low, high = low - grow, high + grow
        if low < cell_left:
            low, high = cell_left, high + cell_left - low
        return low, high

    # TRACK ROWS
    # MIM nets take the lowest rows, so that their stubs can move along them freely, and nests of
    # mirror pairs that hold one come next. The nets without a partner follow, then the other
    # nests in their declared order. Each nest lies between ground shields, its pairs wrapped
    # around the innermost, or on one row when its left nets stay left of the axis.
    # Tracks run two pitches apart, since at the least space two long tracks couple about
    # 0.27 fF a micrometre, which in a trial slowed the comparator past its resolve row. A lone pair
    # keeps its tracks on neighbouring rows, so that their verticals differ in length by one pitch.
    # A spine column that holds two nets needs its top net's track above its bottom net's, with
    # Metal5 space between the ends of its two segments.
    paired = {net for pair in circuit.mirror_pairs for net in pair}
    others = [net for net in nets if net not in paired and net not in mim_nets]
    below = {}
    for spine in placement.spines:
        ends = {spine.top, spine.bottom}
        if len(ends) == 2 and not ends & {None, *rails}:
            below.setdefault(spine.top, set()).add(spine.bottom)
    rank, shields, sided = _nest_rows(circuit, nets, mim_nets, others, extent, rules, below,
                                      placement.track_step)
    track_count = max(list(rank.values()) + shields, default=-1) + 1
    spans = dict(sided)

    # REACH OF THE VERTICALS
    # Every vertical of a lone pair runs on to the farther of its two tracks, past its own via,
    # so that both nets' verticals have one length and cross one track each. One pitch of extra
    # Metal5 beside the lower input's gate verticals otherwise gave INP 0.16 fF more to TAIL than
    # INN once the pair's halves had an odd finger count.
    lowest = dict(rank)
    highest = dict(rank)
    for nest in circuit.mirrors:
        if len(nest) == 1 and nest[0][0] not in sided:
            ranks = [rank[net] for net in nest[0] if net in rank]
            for net in nest[0]:
                lowest[net], highest[net] = min(ranks), max(ranks)

    # MIM STUBS
    # A stub rises on Metal5 from the landing pad to its net's track; it keeps clear of the
    # Metal5 verticals that come down from the PMOS row to tracks below its own top.
    stubs = {}
    for capacitor in capacitors:
        net = capacitor.device.top
        top = capacitor.box("top")
        low = rules.up(top.left + rules.pad // 2)
        high = rules.down(top.right - rules.pad // 2)
        if low > high:
            raise RoutingError(f"{capacitor.device.name}: top plate narrower than the {rules.pad / 1000} um strap")
        reach = highest[net] * rules.pitch + rules.cap + rules.space
        blockers = []
        for other, points in columns.items():
            for x, kind in points:
                if kind == "pmos" and lowest[other] * rules.pitch - rules.cap < reach:
                    blockers.append((x, other == net))
        for other_capacitor, x in stubs.items():
            blockers.append((x, False))
        centre = (top.left + top.right) // 2
        preferred = centre
        if net in columns:
            span_low, span_high = (min(x for x, _ in columns[net]), max(x for x, _ in columns[net]))
            preferred = min(max(centre, span_low), span_high)
        preferred = rules.down(min(max(preferred, low), high))
        candidates = {preferred}
        for x, same in blockers:
            candidates.update((x - rules.pitch, x + rules.pitch))
            if same:
                candidates.add(x)

        def free(x):
            return all(abs(x - b) >= rules.pitch or (same and x == b) for b, same in blockers)

        fits = [x for x in candidates if low <= x <= high and x % rules.grid == 0 and free(x)]
        if not fits:
            raise RoutingError(
                f"{capacitor.device.name}: no room under the PMOS verticals for the stub from its top plate "
                f"to the {net} track")
        stubs[capacitor] = min(fits, key=lambda x: (abs(x - preferred), abs(x), x))
    for net in nets:
        if net not in spans:
            extra = [x for capacitor, x in stubs.items() if capacitor.device.top == net]
            spans[net] = extent(net, extra)

    # A mirror pair's tracks share one span, symmetric about the axis, so that every vertical that
    # crosses one of them crosses the other too
    for first, second in circuit.mirror_pairs:
        if first not in sided:
            low = min(spans[first][0], spans[second][0], -spans[first][1], -spans[second][1])
            spans[first] = spans[second] = (low, -low)

    # HEIGHTS
    nmos_height = max((part.height for part in rows["nmos"]), default=0)
    pmos_height = max((part.height for part in rows["pmos"]), default=0)
    mim_height = max((capacitor.height for capacitor in capacitors), default=0)
    mim_bottom = rules.edge
    vss_bottom = mim_bottom + mim_height + rules.row_gap if capacitors else rules.edge
    vss_top = vss_bottom + rules.rail
    nmos_bottom = vss_top + rules.row_gap
    nmos_top = nmos_bottom + nmos_height
    first_track = nmos_top + rules.clearance
    if capacitors:
        first_track = max(first_track, vss_top + 2 * rules.wide_space + rules.pad + rules.cap)
    track_y = {net: first_track + rank[net] * rules.pitch for net in nets}
    pmos_bottom = first_track + max(track_count - 1, 0) * rules.pitch + rules.clearance
    pmos_top = pmos_bottom + pmos_height
    vdd_bottom = pmos_top + rules.row_gap
    vdd_top = vdd_bottom + rules.rail
    cell_top = vdd_top + rules.well_over_tap + rules.edge
    for part in rows["nmos"]:
        part.y = nmos_top - part.height
    for part in rows["pmos"]:
        part.y = pmos_bottom
    for capacitor in capacitors:
        capacitor.y = mim_bottom

    # LATCH-UP
    for part in rows["nmos"]:
        if part.active.top - vss_top > rules.latch_up_n:
            raise PlacementError(f"{part.device.name}: active farther than LU.b from the substrate tie")
    for part in rows["pmos"]:
        if vdd_bottom - part.active.bottom > rules.latch_up_p:
            raise PlacementError(f"{part.device.name}: active farther than LU.a from the well tie")

    wiring = _Wiring()
    strip_left, strip_right = cell_left + rules.inset, cell_right - rules.inset
    rail_boxes = {
        ground: klayout.db.Box(cell_left, vss_bottom, cell_right, vss_top),
        supply: klayout.db.Box(cell_left, vdd_bottom, cell_right, vdd_top),
    }
    strips = {
        ground: klayout.db.Box(strip_left, vss_bottom, strip_right, vss_top),
        supply: klayout.db.Box(strip_left, vdd_bottom, strip_right, vdd_top),
    }
    for net, box in rail_boxes.items():
        wiring.wire("Metal2", net, box)
        wiring.wire("Metal3", net, box)

    # DEVICE TERMINALS
    for part in rows["nmos"] + rows["pmos"]:
        for terminal, (net, _) in part.routes.items():
            wiring.existing("Metal2", net, part.box(terminal))
    for capacitor in capacitors:
        wiring.existing("Metal5", capacitor.device.bottom, capacitor.box("bottom"))
        wiring.existing("TopMetal1", capacitor.device.top, capacitor.box("top"))

    # STRAPS AND VERTICALS
    for part in rows["nmos"] + rows["pmos"]:
        upward = part.kind == "pmos"
        for terminal, (net, how) in part.routes.items():
            bar = part.box(terminal)
            if how == "strap":
                if upward:
                    wiring.wire("Metal2", net, klayout.db.Box(bar.left, bar.top, bar.right, vdd_bottom))
                else:
                    wiring.wire("Metal2", net, klayout.db.Box(bar.left, vss_top, bar.right, bar.bottom))
                continue
            x = part.column(terminal)
            y = bar.center().y
            wiring.cut("Via2", x, y, rules.via)
            if how == "rail":
                if upward:
                    vertical = klayout.db.Box(x - rules.wire // 2, y - rules.cap, x + rules.wire // 2, vdd_top)
                else:
                    vertical = klayout.db.Box(x - rules.wire // 2, vss_bottom, x + rules.wire // 2, y + rules.cap)
                wiring.wire("Metal3", net, vertical)
                continue
            track = track_y[net]
            if part.kind == "nmos":
                bottom, top = y - rules.cap, first_track + highest[net] * rules.pitch + rules.cap
                bottom = min(bottom, top - rules.shortest)
                wiring.wire("Metal3", net, klayout.db.Box(x - rules.wire // 2, bottom, x + rules.wire // 2, top))
                wiring.cut("Via3", x, track, rules.via)
            else:
                # Stacked pads lift a PMOS terminal to Metal5, above the tracks, so that its vertical
                # never meets an NMOS one and the track order is free.
                inward = y < part.bbox.center().y
                if inward:
                    pad = klayout.db.Box(x - rules.wire // 2, y - rules.cap, x + rules.wire // 2,
                                         y - rules.cap + rules.shortest)
                else:
                    pad = klayout.db.Box(x - rules.wire // 2, y + rules.cap - rules.shortest, x + rules.wire // 2,
                                         y + rules.cap)
                wiring.wire("Metal3", net, pad)
                wiring.wire("Metal4", net, pad)
                wiring.cut("Via3", x, y, rules.via)
                wiring.cut("Via4", x, y, rules.via)
                bottom, top = first_track + lowest[net] * rules.pitch - rules.cap, y + rules.cap
                top = max(top, bottom + rules.shortest)
                wiring.wire("Metal5", net, klayout.db.Box(x - rules.wire // 2, bottom, x + rules.wire // 2, top))
                wiring.cut("Via4", x, track, rules.via)

    # TRACKS
    tracks = {}
    for net in nets:
        low, high = spans[net]
        y = track_y[net]
        tracks[net] = klayout.db.Box(low, y - rules.wire // 2, high, y + rules.wire // 2)
        wiring.wire("Metal4", net, tracks[net])

    # SHIELDS
    # A ground track spans the cell between two Metal3 verticals that come up from the ground rail
    # beyond the last device on each side.
    shield_boxes = []
    for index in shields:
        y = first_track + index * rules.pitch
        box = klayout.db.Box(-shield_x - rules.cap, y - rules.wire // 2, shield_x + rules.cap, y + rules.wire // 2)
        shield_boxes.append(box)
        wiring.wire("Metal4", ground, box)
        for x in (-shield_x, shield_x):
            wiring.cut("Via3", x, y, rules.via)
    if shields:
        top = first_track + max(shields) * rules.pitch + rules.cap
        for x in (-shield_x, shield_x):
            wiring.wire("Metal3", ground, klayout.db.Box(x - rules.wire // 2, vss_bottom, x + rules.wire // 2, top))

    # MIM PLATES
    stacks = []
    pad_top = rules.down(first_track - rules.cap - rules.wide_space)
    for capacitor, x in stubs.items():
        net = capacitor.device.top
        plate = capacitor.box("bottom")
        joint = klayout.db.Box(plate.left, vss_bottom, plate.right, vss_top)
        wiring.wire("Metal5", capacitor.device.bottom, klayout.db.Box(plate.left, plate.top, plate.right, vss_top))
        stacks.append((joint, "Metal3", "Metal5", capacitor.device.bottom))

        pad = klayout.db.Box(x - rules.pad // 2, pad_top - rules.pad, x - rules.pad // 2 + rules.pad, pad_top)
        stacks.append((pad, "Metal5", "TopMetal1", net))
        top = capacitor.box("top")
        wiring.wire("TopMetal1", net, klayout.db.Box(pad.left, top.top, pad.right, pad.top))
        wiring.wire("Metal5", net, klayout.db.Box(
            x - rules.wire // 2, pad.bottom, x + rules.wire // 2, first_track + highest[net] * rules.pitch + rules.cap))
        wiring.cut("Via4", x, track_y[net], rules.via)

    # SPINES
    # A column of two nets stops below the top edge at its top net's track or rail and starts again
    # at its bottom net's. A power column meets its rail through a via stack, and a narrow column
    # its track through a Via4 and a rail through a Metal4 pad and one cut of each.
    def reach(net):
        if net in rails:
            return rail_boxes[net].bottom, rail_boxes[net].top
        return track_y[net] - rules.cap, track_y[net] + rules.cap

    spine_boxes = []
    for spine, (offset, width) in zip(placement.spines, spine_columns):
        x = cell_left + offset
        left, right = x - width // 2, x - width // 2 + width
        spine_boxes.append(klayout.db.Box(left, 0, right, cell_top))
        if spine.top is not None and spine.top == spine.bottom:
            pieces = [(spine.top, 0, cell_top)]
        else:
            pieces = []
            if spine.top is not None:
                pieces.append((spine.top, reach(spine.top)[0], cell_top))
            if spine.bottom is not None:
                pieces.append((spine.bottom, 0, reach(spine.bottom)[1]))
        for net, bottom, top in pieces:
            wiring.wire("Metal5", net, klayout.db.Box(left, bottom, right, top))
            if net not in rails:
                wiring.cut("Via4", x, track_y[net], rules.via)
            elif width == rules.spine_power:
                rail = rail_boxes[net]
                stacks.append((klayout.db.Box(left, rail.bottom, right, rail.top), "Metal3", "Metal5", net))
            else:
                rail = rail_boxes[net]
                middle = (rail.bottom + rail.top) // 2
                wiring.wire("Metal4", net, klayout.db.Box(left, rail.bottom, right, rail.top))
                wiring.cut("Via3", x, middle, rules.via)
                wiring.cut("Via4", x, middle, rules.via)

    for box, bottom, top, net in stacks:
        for index in range(ROUTING.index(bottom) if bottom in ROUTING else 0, ROUTING.index(top) + 1):
            wiring.existing(ROUTING[index], net, box)

    wiring.check(rules)

    # DRAWING
    cell = layout.create_cell(name)
    for item in everything:
        item.place(cell)
    for net in rails:
        kind = "ptap" if net == ground else "ntap"
        tap(cell, kit, kind, _um(strips[net]))
        via_stack(cell, kit, _um(strips[net]), "Metal1", "Metal3")
    if rows["pmos"]:
        low = min(part.active.bottom for part in rows["pmos"]) - round(kit.rule("NW.c") * 1000)
        well = klayout.db.Box(strip_left - rules.well_over_tap, rules.down(low),
                              strip_right + rules.well_over_tap, vdd_top + rules.well_over_tap)
        cell.shapes(layout.layer(*kit.layer("NWell"))).insert(_um(well))
    for layer, _, box in wiring.metal:
        cell.shapes(layout.layer(*kit.layer(layer))).insert(_um(box))
    for layer, box in wiring.cuts:
        cell.shapes(layout.layer(*kit.layer(layer))).insert(_um(box))
    for box, bottom, top, _ in stacks:
        via_stack(cell, kit, _um(box), bottom, top)

    # PINS AND BOUNDARY
    pins = {}
    for port in circuit.ports:
        if port in rails:
            layer, box = "Metal3", rail_boxes[port]
        elif port in tracks:
            layer, box = "Metal4", tracks[port]
        else:
            raise RoutingError(f"{circuit.name}: port {port} has no track for its pin")
        pin(cell, kit, layer, _um(box), port)
        pins[port] = (layer, box)
    boundary = klayout.db.Box(cell_left, 0, cell_right, cell_top)
    cell.shapes(layout.layer(*kit.layer("prBoundary"))).insert(_um(boundary))

    # Moving the cell puts the boundary's lower left corner at the origin
    shift = klayout.db.Trans(-cell_left, 0)
    cell.transform(shift)

    def moved(box):
        return _um(box.transformed(shift))

    return Drawn(
        cell=cell,
        boundary=moved(boundary),
        axis=-cell_left / 1000,
        parts=tuple(Part(part.device.name, part.fingers, part.mirror, moved(part.bbox), moved(part.active))
                    for part in rows["nmos"] + rows["pmos"]),
        capacitors={capacitor.device.name: moved(capacitor.box("mim")) for capacitor in capacitors},
        tracks={net: moved(box) for net, box in tracks.items()},
        shields=tuple(moved(box) for box in shield_boxes),
        pins={port: (layer, moved(box)) for port, (layer, box) in pins.items()},
        spines=tuple(moved(box) for box in spine_boxes),
    )


def _spine_columns(placement, rules):
    """Centre and width of each spine column from the cell's left boundary, and the margin that
    the columns take left of the devices."""
    rails = (placement.ground, placement.supply)
    columns = []
    edge = 0
    wide_before = False
    for spine in placement.spines:
        wide = spine.top == spine.bottom and spine.top in rails
        width = rules.spine_power if wide else rules.wire
        space = rules.spine_wide_space if wide or wide_before else rules.spine_space

        # The first column keeps half a wide space from the boundary, so that two such cells can
        # sit back to back
        if not columns:
            space = rules.up(rules.spine_wide_space // 2)
        left = edge + space
        columns.append((left + width // 2, width))
        edge = left + width
        wide_before = wide
    if not columns:
        return columns, 0
    return columns, edge + (rules.spine_wide_space if wide_before else rules.spine_space)
