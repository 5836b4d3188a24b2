import math
from dataclasses import dataclass

import klayout.db

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# Rule prefixes in the kit's layout rules
METAL_RULES = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5", "TopMetal1": "TM1"}
CUT_RULES = {"Via1": "V1", "Via2": "V2", "Via3": "V3", "Via4": "V4", "TopVia1": "TV1"}

KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass(frozen=True)
class Device:
    source: klayout.db.DBox
    drain: klayout.db.DBox
    gate: klayout.db.DBox
    bbox: klayout.db.DBox
    active: klayout.db.DBox


@dataclass(frozen=True)
class Mim:
    top: klayout.db.DBox
    bottom: klayout.db.DBox
    bbox: klayout.db.DBox
    mim: klayout.db.DBox


# UNITS AND GRID
#
# Geometry is worked out in integer nanometres so that every edge lands on the 5 nm grid
# exactly, and is written as um boxes only when inserted.

def _to_nm(value):
    return round(value * 1000)


def _on_grid(kit, value, name):
    nm = value * 1000
    grid = _to_nm(kit.grid)
    if isinstance(value, bool) or abs(nm - round(nm)) > 1e-6 or round(nm) % grid:
        raise ValueError(f"{name}: {value} um is not on the {kit.grid} um grid")
    return round(nm)


def _rule(kit, name):
    return _to_nm(kit.rule(name))


def _up(kit, nm):
    grid = _to_nm(kit.grid)
    return -(-nm // grid) * grid


def _down(kit, nm):
    grid = _to_nm(kit.grid)
    return nm // grid * grid


def _centred_width(kit, inner, outer):
    """Smallest width of at least outer that puts an inner width in its middle on grid."""
    return inner + 2 * _up(kit, -(-max(outer - inner, 0) // 2))


def _box(x1, y1, x2, y2):
    return klayout.db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def _um(box):
    return klayout.db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def _nm_box(kit, box, name):
    return klayout.db.Box(
        _on_grid(kit, box.left, name), _on_grid(kit, box.bottom, name),
        _on_grid(kit, box.right, name), _on_grid(kit, box.top, name))


class _Drawing:
    def __init__(self):
        self.shapes = []

    def add(self, layer, box, purpose="drawing"):
        self.shapes.append((layer, purpose, box))
        return box

    def bbox(self):
        total = klayout.db.Box()
        for _, _, box in self.shapes:
            total += box
        return total

    def move(self, dx, dy, flip=False):
        """Shifts everything, first mirroring it in y about its own centre when flip is set."""
        bbox = self.bbox()
        if flip:
            mirror = klayout.db.Trans(klayout.db.Trans.M0, klayout.db.Vector(0, bbox.bottom + bbox.top))
        else:
            mirror = klayout.db.Trans()
        shift = klayout.db.Trans(klayout.db.Vector(dx, dy)) * mirror
        self.shapes = [(layer, purpose, box.transformed(shift)) for layer, purpose, box in self.shapes]
        return shift

    def insert(self, cell, kit):
        layout = cell.layout()
        if abs(layout.dbu - 0.001) > 1e-12:
            raise ValueError(f"cell: the layout's database unit is {layout.dbu} um, not 0.001 um")
        for layer, purpose, box in self.shapes:
            index = layout.layer(*kit.layer(layer, purpose))
            cell.shapes(index).insert(_um(box))


# CUT ARRAYS

def _cut_row(kit, low, high, size, space, enclosure):
    """Cut positions along one axis, as many as fit, centred in low..high on the grid."""
    room = high - low - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + enclosure + _down(kit, (room - used) // 2)
    return [start + index * (size + space) for index in range(count)]


def _cut_array(kit, box, size, space, array_space, array_count, enclosure):
    xs = _cut_row(kit, box.left, box.right, size, space, enclosure)
    ys = _cut_row(kit, box.bottom, box.top, size, space, enclosure)

    # A large array needs the wider space, which we apply in both directions
    if len(xs) > array_count and len(ys) > array_count:
        xs = _cut_row(kit, box.left, box.right, size, array_space, enclosure)
        ys = _cut_row(kit, box.bottom, box.top, size, array_space, enclosure)
    return [klayout.db.Box(x, y, x + size, y + size) for x in xs for y in ys]


def _contacts(kit, box, enclosure):
    return _cut_array(
        kit, box, _rule(kit, "Cnt.a"), _rule(kit, "Cnt.b"), _rule(kit, "Cnt.b1"),
        int(kit.rule("Cnt.b1_nr")), enclosure)


# MOS TRANSISTOR

def mos(cell, kit, kind, w, l, fingers, x, y, flip=False, well=False):
    if kind not in KINDS:
        choices = " or ".join(f"{name} ({model})" for name, model in KINDS.items())
        raise ValueError(f"kind: '{kind}' is not {choices}")
    if well and kind != "pmos":
        raise ValueError(f"well: only a pmos sits in an NWell, not a {kind}")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers: must be a whole number of at least 1, got {fingers!r}")
    width = _on_grid(kit, w, "w")
    length = _on_grid(kit, l, "l")
    left = _on_grid(kit, x, "x")
    bottom = _on_grid(kit, y, "y")

    if length < _rule(kit, "Gat.a"):
        raise ValueError(f"l: {l} um is below Gat.a ({kit.rule('Gat.a')} um)")
    if width % fingers or (width // fingers) % _to_nm(kit.grid):
        raise ValueError(f"w: {w} um in {fingers} fingers gives fingers off the {kit.grid} um grid")
    finger = width // fingers

    contact = _rule(kit, "Cnt.a")
    active_enclosure = _rule(kit, "Cnt.c")
    narrowest = _to_nm(kit.narrowest_finger)
    if finger < narrowest:
        raise ValueError(
            f"w: {finger / 1000} um per finger is below {narrowest / 1000} um, "
            "the narrowest Activ that holds a contact (Cnt.a and Cnt.c)")

    drawing = _Drawing()
    gate_space = _rule(kit, "Cnt.f")
    via = _rule(kit, "V1.a")

    # The kit's rule values hold no Mn.c1, so the Metal2 end of a Via1 takes V1.c1, equal in the rules
    metal2_end = _rule(kit, "V1.c1")

    # Fingers and active
    end_region = max(gate_space + contact + active_enclosure, _rule(kit, "Act.c"))
    pitch = length + contact + 2 * gate_space
    columns = [end_region - gate_space - contact + index * pitch for index in range(fingers + 1)]
    gates = [end_region + index * pitch for index in range(fingers)]
    active = drawing.add("Activ", _box(0, 0, gates[-1] + length + end_region, finger))

    # pSD reaches past the gate ends by pSD.i, which exceeds pSD.c
    if kind == "pmos":
        drawing.add("pSD", active.enlarged(
            _rule(kit, "pSD.c"), max(_rule(kit, "pSD.c"), _rule(kit, "pSD.i"))))
        if well:
            drawing.add("NWell", active.enlarged(_rule(kit, "NW.c")))

    # Poly strap above the active
    strap_bottom = finger + max(_rule(kit, "Gat.d"), _rule(kit, "Cnt.e") - _rule(kit, "Cnt.d"))
    strap_top = strap_bottom + max(_rule(kit, "Gat.a"), contact + 2 * _rule(kit, "Cnt.d"))
    strap_middle = strap_bottom + (strap_top - strap_bottom) // 2
    for gate in gates:
        drawing.add("GatPoly", _box(gate, -_rule(kit, "Gat.c"), gate + length, strap_top))

    # Source and drain columns
    column_width = _centred_width(
        kit, contact, max(_rule(kit, "M1.a"), via + 2 * _rule(kit, "V1.c")))
    column_margin = (column_width - contact) // 2
    cuts = [klayout.db.Box(0, y, contact, y + contact)
            for y in _cut_row(kit, 0, finger, contact, _rule(kit, "Cnt.b"), active_enclosure)]
    cut_bottom = cuts[0].bottom
    cut_top = cuts[-1].top
    metal1_end = _rule(kit, "M1.c1")

    bar_height = _centred_width(kit, via, max(_rule(kit, "M2.a"), via + 2 * metal2_end))
    source_bar_top = -_rule(kit, "Gat.c")
    source_bar_bottom = source_bar_top - bar_height
    drain_bar_bottom = strap_top
    drain_bar_top = drain_bar_bottom + bar_height
    via_margin = (bar_height - via) // 2

    sources = []
    drains = []
    for index, column in enumerate(columns):
        for cut in cuts:
            drawing.add("Cont", cut.moved(klayout.db.Vector(column, 0)))
        middle = column + contact // 2
        if index % 2 == 0:
            metal = _box(column - column_margin, source_bar_bottom, column + contact + column_margin,
                         cut_top + metal1_end)
            via_bottom = source_bar_bottom + via_margin
            sources.append(middle)
        else:
            metal = _box(column - column_margin, cut_bottom - metal1_end, column + contact + column_margin,
                         drain_bar_top)
            via_bottom = drain_bar_bottom + via_margin
            drains.append(middle)
        drawing.add("Metal1", metal)
        drawing.add("Via1", _box(middle - via // 2, via_bottom, middle + via // 2, via_bottom + via))

    # Metal2 bars
    source = drawing.add("Metal2", _bar(kit, sources, via, metal2_end, source_bar_bottom, source_bar_top))
    drain = drawing.add("Metal2", _bar(kit, drains, via, metal2_end, drain_bar_bottom, drain_bar_top))

    # Gate contact beyond the first source column
    pad_metal1 = _centred_width(kit, via, max(
        contact + 2 * metal1_end, via + 2 * _rule(kit, "V1.c1"), _root(kit, "M1.d")))
    pad_metal2 = _centred_width(kit, via, max(via + 2 * metal2_end, _root(kit, "M2.d")))
    pad_poly = contact + 2 * _rule(kit, "Cnt.d")
    gate_x = columns[0] - column_margin - _rule(kit, "M1.b") - pad_metal1 // 2
    gate_x = min(gate_x, -_rule(kit, "Cnt.e") - contact // 2)
    drawing.add("GatPoly", _box(gate_x - pad_poly // 2, strap_bottom, gates[-1] + length, strap_top))
    drawing.add("Cont", _square(gate_x, strap_middle, contact))
    drawing.add("Metal1", _square(gate_x, strap_middle, pad_metal1))
    drawing.add("Via1", _square(gate_x, strap_middle, via))
    gate = drawing.add("Metal2", _square(gate_x, strap_middle, pad_metal2))

    # Place at x, y
    bbox = drawing.bbox()
    shift = drawing.move(left - bbox.left, bottom - bbox.bottom, flip)
    drawing.insert(cell, kit)
    return Device(
        source=_um(source.transformed(shift)),
        drain=_um(drain.transformed(shift)),
        gate=_um(gate.transformed(shift)),
        bbox=_um(drawing.bbox()),
        active=_um(active.transformed(shift)),
    )


def _bar(kit, middles, via, end, bottom, top):
    """Metal2 bar over a row of Via1, long enough for the minimum area."""
    low = min(middles) - via // 2 - end
    high = max(middles) + via // 2 + end
    shortest = _up(kit, -(-_rule(kit, "M2.d") * 1000 // (top - bottom)))
    if high - low < shortest:
        grow = _up(kit, -(-(shortest - (high - low)) // 2))
        low -= grow
        high += grow
    return _box(low, bottom, high, top)


def _root(kit, area_rule):
    """Side in nm of the smallest square that meets an area rule."""
    area = round(kit.rule(area_rule) * 1e6)
    side = math.isqrt(area)
    return side if side * side == area else side + 1


def _square(x, y, side):
    return _box(x - side // 2, y - side // 2, x - side // 2 + side, y - side // 2 + side)


# TAPS

def tap(cell, kit, kind, box):
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"kind: '{kind}' is not ptap or ntap")
    active = _nm_box(kit, box, "box")
    smallest = _rule(kit, "Cnt.a") + 2 * _rule(kit, "Cnt.c")
    if min(active.width(), active.height()) < smallest:
        raise ValueError(f"box: a tap needs Activ of at least {smallest / 1000} um each way for a contact")
    if active.area() < _rule(kit, "Act.d") * 1000:
        raise ValueError(f"box: {active.area() / 1e6} um2 of Activ is below Act.d")

    drawing = _Drawing()
    drawing.add("Activ", active)
    if kind == "ptap":
        implant = drawing.add("pSD", active.enlarged(_rule(kit, "pSD.c1")))
        if implant.area() < _rule(kit, "pSD.k") * 1000:
            raise ValueError(f"box: the ptap's pSD of {implant.area() / 1e6} um2 is below pSD.k")
    else:
        drawing.add("NWell", active.enlarged(_rule(kit, "NW.e")))
    for cut in _contacts(kit, active, _rule(kit, "Cnt.c")):
        drawing.add("Cont", cut)
    metal = drawing.add("Metal1", active)
    drawing.insert(cell, kit)
    return _um(metal)


# VIA STACKS

def via_stack(cell, kit, box, bottom, top):
    for name, value in (("bottom", bottom), ("top", top)):
        if value not in METALS:
            raise ValueError(f"{name}: '{value}' is not one of {', '.join(METALS)}")
    first = METALS.index(bottom)
    last = METALS.index(top)
    if last <= first:
        raise ValueError(f"top: {top} is not above {bottom}")
    area = _nm_box(kit, box, "box")

    drawing = _Drawing()
    metals = {}
    for metal in METALS[first:last + 1]:
        rule = METAL_RULES[metal]
        if min(area.width(), area.height()) < _rule(kit, f"{rule}.a"):
            raise ValueError(f"box: {metal} is narrower than {rule}.a")
        if metal != "TopMetal1" and area.area() < _rule(kit, f"{rule}.d") * 1000:
            raise ValueError(f"box: {metal} is below the area of {rule}.d")
        metals[metal] = _um(drawing.add(metal, area))

    for level in range(first, last):
        cut = CUTS[level]
        enclosure = _cut_enclosure(kit, cut)
        rule = CUT_RULES[cut]
        if cut == "TopVia1":
            cuts = _cut_array(kit, area, _rule(kit, "TV1.a"), _rule(kit, "TV1.b"), 0, math.inf, enclosure)
        else:
            cuts = _cut_array(
                kit, area, _rule(kit, f"{rule}.a"), _rule(kit, f"{rule}.b"), _rule(kit, f"{rule}.b1"),
                int(kit.rule(f"{rule}.b1_nr")), enclosure)
        if not cuts:
            raise ValueError(f"box: no {cut} fits with its enclosures")
        for shape in cuts:
            drawing.add(cut, shape)

    drawing.insert(cell, kit)
    return metals


def _cut_enclosure(kit, cut):
    """Enclosure of a cut on every side, the largest that either metal asks for.

    The metal above has no endcap value in the kit's rule values, and takes the cut's own.
    """
    if cut == "TopVia1":
        return max(_rule(kit, "TV1.c"), _rule(kit, "TV1.d"))
    rule = CUT_RULES[cut]
    above = METAL_RULES[METALS[CUTS.index(cut) + 1]]
    return max(_rule(kit, f"{rule}.c"), _rule(kit, f"{rule}.c1"), _rule(kit, f"{above}.c"))


# MIM CAPACITOR

def mim(cell, kit, w, l, x, y):
    width = _on_grid(kit, w, "w")
    length = _on_grid(kit, l, "l")
    left = _on_grid(kit, x, "x")
    bottom = _on_grid(kit, y, "y")
    for name, value in (("w", width), ("l", length)):
        if value < _rule(kit, "MIM.a"):
            raise ValueError(f"{name}: {value / 1000} um is below MIM.a ({kit.rule('MIM.a')} um)")
    area = width * length / 1e6
    if area < kit.rule("MIM.f"):
        raise ValueError(f"w: {w} x {l} um is below the MIM.f area of {kit.rule('MIM.f')} um2")
    if area > kit.rule("MIM.g"):
        raise ValueError(f"w: {w} x {l} um is above the MIM.g area of {kit.rule('MIM.g')} um2")

    drawing = _Drawing()
    dielectric = drawing.add("MIM", _box(0, 0, width, length))
    plate = drawing.add("Metal5", dielectric.enlarged(_rule(kit, "MIM.c")))

    # Top plate over the cuts
    cuts = _cut_array(
        kit, dielectric, _rule(kit, "TV1.a"), _rule(kit, "TV1.b"), 0, math.inf, _rule(kit, "MIM.d"))
    if not cuts:
        raise ValueError(f"w: no TopVia1 fits in a {w} x {l} um MIM")
    reach = klayout.db.Box()
    for cut in cuts:
        drawing.add("TopVia1", cut)
        reach += cut
    reach = reach.enlarged(_rule(kit, "TV1.d"))
    narrowest = _rule(kit, "TM1.a")
    grow_x = _up(kit, -(-max(narrowest - reach.width(), 0) // 2))
    grow_y = _up(kit, -(-max(narrowest - reach.height(), 0) // 2))
    top = drawing.add("TopMetal1", reach.enlarged(grow_x, grow_y))

    bbox = drawing.bbox()
    shift = drawing.move(left - bbox.left, bottom - bbox.bottom)
    drawing.insert(cell, kit)
    return Mim(
        top=_um(top.transformed(shift)),
        bottom=_um(plate.transformed(shift)),
        bbox=_um(drawing.bbox()),
        mim=_um(dielectric.transformed(shift)),
    )


# PORTS

def pin(cell, kit, layer, box, name):
    if layer not in METALS:
        raise ValueError(f"layer: '{layer}' is not one of {', '.join(METALS)}")
    area = _nm_box(kit, box, "box")
    layout = cell.layout()
    drawing = _Drawing()
    drawing.add(layer, area)
    drawing.add(layer, area, "pin")
    drawing.insert(cell, kit)

    # Magic reads a label on the pin purpose as a port, and one on the text purpose only as a net name
    centre_x = _down(kit, (area.left + area.right) // 2)
    centre_y = _down(kit, (area.bottom + area.top) // 2)
    text = klayout.db.DText(name, klayout.db.DTrans(centre_x / 1000, centre_y / 1000))
    cell.shapes(layout.layer(*kit.layer(layer, "pin"))).insert(text)
    return _um(area)
