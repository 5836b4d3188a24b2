import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import dac

OCTET_UNITS = 8

# Tile table that `mobile-bridge check` writes from Magic extractions of the drawn columns
OCTET_TABLE = Path(__file__).with_name("octet.toml")

# TILE GEOMETRY
#
# Each element is a column of equal MIMs on one Metal5 sheet under a TopMetal1 strap of the
# kit's narrowest width. The tile pitch along the column is the MIM and the MIM.b space.
STRAP_UM = 1.64

# TIMING
#
# The DAC may take half of the logic and settling allowance of a bit at slow_hot, and must settle
# a step of half the full scale to a quarter LSB in that time. Each driver and each attenuation
# switch is sized to do it alone in two thirds of that time, since at 4x the element and attenuator
# branches settle together and the slow MIM corner adds 10 % to every capacitor; without the
# margin the extracted DAC took 7.3 ns at slow_hot (benches/review/dac_settling.sp).
SETTLING = 6e-9
SETTLING_ERROR_LSB = 0.25
SETTLING_MARGIN = 1.5

# Bottom-plate wiring and driver drains as a share of the element they drive
BOTTOM_PLATE_SHARE = 0.05

# DRIVER FACTS AT SLOW_HOT
#
# On-resistance of a 1 um wide device at L = 0.13 um, gate at 1.08 V, 50 mV across the channel,
# at ss and 125 C, from benches/characterise/driver.sp.
DRIVER_N_OHM_UM = 1137.0
DRIVER_P_OHM_UM = 2914.0
DRIVER_L = 0.13
MAX_DRIVER_FINGER = 2.0


@dataclass(frozen=True)
class Octet:
    w_um: float
    l_um: float
    source: str
    unit_tile_ff: float | None = None
    octet_tile_ff: float | None = None
    unit_end_ff: float | None = None
    octet_end_ff: float | None = None

    def wiring(self, kit, tile, unit_um):
        """Extracted wiring of one tile and of a column's ends, in F, beside the MIM model."""
        if self.source != "extracted":
            return 0.0, 0.0
        if tile == "octet":
            model = kit.mim_capacitance(self.w_um, self.l_um)
            return self.octet_tile_ff * 1e-15 - model, self.octet_end_ff * 1e-15
        model = kit.mim_capacitance(unit_um, unit_um)
        return self.unit_tile_ff * 1e-15 - model, self.unit_end_ff * 1e-15


@dataclass(frozen=True)
class Driver:
    n_w: float
    p_w: float
    n_fingers: int
    p_fingers: int
    l: float = DRIVER_L


@dataclass(frozen=True)
class Element:
    name: str
    weight: int
    tile: str
    tiles: int
    driver: Driver | None
    first_l: float

    @property
    def tile_units(self):
        return OCTET_UNITS if self.tile == "octet" else 1


@dataclass(frozen=True)
class Attenuator:
    multiple: int
    select: str
    capacitance: float
    mims: int
    mim_w: float
    mim_l: float
    switch_w: float
    switch_fingers: int

    @property
    def name(self):
        return f"attenuation{self.multiple}"


@dataclass(frozen=True)
class CdacSizing:
    unit: dac.UnitCapacitor
    octet: Octet
    elements: tuple
    attenuators: tuple
    time_constant: float

    def tile_size(self, tile):
        if tile == "octet":
            return self.octet.w_um, self.octet.l_um
        return self.unit.side_um, self.unit.side_um

    def capacitance(self, kit, element):
        """Capacitance between an element's plates that the extraction table predicts, in F."""
        w, l = self.tile_size(element.tile)
        mims = kit.mim_capacitance(w, element.first_l) + (element.tiles - 1) * kit.mim_capacitance(w, l)
        tile_wiring, end = self.octet.wiring(kit, element.tile, self.unit.side_um)
        return mims + element.tiles * tile_wiring + end

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise KeyError(f"cdac: no element {name}")


def element_weights(bits, thermometer_bits):
    """Names and unit weights of one side: thermometer elements, binary bits from the top, dummy."""
    binary = bits - thermometer_bits
    weights = [(f"T{index}", 2 ** binary) for index in range(1, 2 ** thermometer_bits)]
    weights += [(f"B{bit}", 2 ** bit) for bit in reversed(range(binary))]
    weights.append(("DUMMY", 1))
    return weights


def size_cdac(spec, kit, unit, table=OCTET_TABLE, octet=None):
    adc = spec.adc
    octet = octet or octet_size(kit, unit, table)
    ccore = dac.core_capacitance(spec, unit)
    unit_top = ccore / 2 ** adc.bits

    # A step of half the full scale settles to a quarter LSB
    time_constant = SETTLING / (SETTLING_MARGIN * math.log(2 ** (adc.bits - 1) / SETTLING_ERROR_LSB))

    # An octet column's first octet is shortened by the wiring at the column's ends, so that the
    # column holds its weight in unit tiles; a unit is the kit's smallest MIM and is not trimmed.
    trim = 0.0
    if octet.source == "extracted":
        slope = kit.mim_area_f_per_um2 * octet.w_um + 2 * kit.mim_fringe_f_per_um
        trim = round(octet.octet_end_ff * 1e-15 / slope / kit.grid) * kit.grid

    elements = []
    for name, weight in element_weights(adc.bits, adc.thermometer_bits):
        tile = "octet" if weight >= OCTET_UNITS else "unit"
        tiles = weight // OCTET_UNITS if tile == "octet" else weight
        first_l = round(octet.l_um - trim, 6) if tile == "octet" else unit.side_um
        driver = None
        if name != "DUMMY":
            load = weight * unit_top * (1 + BOTTOM_PLATE_SHARE)
            driver = _driver(kit, load, time_constant)
        elements.append(Element(name=name, weight=weight, tile=tile, tiles=tiles, driver=driver, first_l=first_l))

    # The attenuation MIMs are as tall as the MIMs of the longest column, so that they sit beside it
    spans = []
    for element in elements:
        length = octet.l_um if element.tile == "octet" else unit.side_um
        spans.append(element.tiles * length + (element.tiles - 1) * kit.rule("MIM.b"))
    column_span = round(max(spans), 6)

    attenuators = []
    highest = max(adc.sensitivities)
    for multiple, select in ((1, "SENS_SEL0"), (2, "SENS_SEL1")):
        if not any((sensitivity - 1) & multiple for sensitivity in adc.sensitivities):
            continue
        capacitance = multiple * ccore
        # in series with the rest of the top plate at the highest sensitivity, which holds Ccore at least
        rest = highest * ccore - capacitance
        series = capacitance * rest / (capacitance + rest)
        switch_w, switch_fingers = _width(kit, DRIVER_N_OHM_UM * series / time_constant)
        count, width, length = _attenuation_mims(kit, capacitance, column_span)
        attenuators.append(Attenuator(
            multiple=multiple, select=select, capacitance=capacitance, mims=count, mim_w=width,
            mim_l=length, switch_w=switch_w, switch_fingers=switch_fingers))

    return CdacSizing(unit=unit, octet=octet, elements=tuple(elements), attenuators=tuple(attenuators),
                      time_constant=time_constant)


# OCTET

def octet_size(kit, unit, table=OCTET_TABLE):
    """The octet MIM from the extraction table when it holds this unit, else from the MIM model."""
    for row in read_octet_table(table):
        if row["kit"] == kit.name and abs(row["unit_um"] - unit.side_um) < 1e-9:
            return Octet(w_um=row["octet_w_um"], l_um=row["octet_l_um"], source="extracted",
                         unit_tile_ff=row["unit_tile_ff"], octet_tile_ff=row["octet_tile_ff"],
                         unit_end_ff=row["unit_end_ff"], octet_end_ff=row["octet_end_ff"])
    return model_octet(kit, unit)


def model_octet(kit, unit):
    """Square octet of eight units by the MIM model alone, wiring left out."""
    side = dac.legal_side_at_least(kit, dac.side_for(kit, OCTET_UNITS * unit.capacitance))
    return Octet(w_um=side, l_um=side, source="model")


TABLE_KEYS = ("kit", "unit_um", "octet_w_um", "octet_l_um", "unit_tile_ff", "octet_tile_ff", "unit_end_ff",
              "octet_end_ff")


def read_octet_table(path=OCTET_TABLE):
    path = Path(path)
    if not path.exists():
        return []
    try:
        rows = tomllib.loads(path.read_text()).get("octet", [])
        for row in rows:
            for key in TABLE_KEYS:
                row[key]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{path}: not an octet table ({error})") from None
    return rows


# DRIVERS

def _driver(kit, load, time_constant):
    n_w, n_fingers = _width(kit, DRIVER_N_OHM_UM * load / time_constant)
    p_w, p_fingers = _width(kit, DRIVER_P_OHM_UM * load / time_constant)
    return Driver(n_w=n_w, p_w=p_w, n_fingers=n_fingers, p_fingers=p_fingers)


def _width(kit, width):
    """Width on a 10 nm step in fingers of at most MAX_DRIVER_FINGER, each at least the narrowest."""
    fingers = max(1, math.ceil(round(width / MAX_DRIVER_FINGER, 6)))
    finger = max(kit.narrowest_finger, math.ceil(round(width / fingers / 0.01, 6)) * 0.01)
    return round(finger * fingers, 3), fingers


# ATTENUATION

def _attenuation_mims(kit, capacitance, span):
    """Count and size of equal MIMs in parallel, as tall as the column span where that fits MIM.g."""
    area, fringe = kit.mim_area_f_per_um2, kit.mim_fringe_f_per_um
    largest = kit.rule("MIM.g")
    height = max(_step(kit, span, down=True), kit.rule("MIM.a"))
    height = min(height, _step(kit, math.sqrt(largest), down=True))
    count = 1
    while True:
        each = capacitance / count
        width = (each - 2 * fringe * height) / (area * height + 2 * fringe)
        if width * height <= largest:
            break
        count += 1
    if width < kit.rule("MIM.a"):
        side = dac.legal_side_at_least(kit, dac.side_for(kit, capacitance))
        return 1, side, side
    width = _step(kit, width)
    if width * height > largest:
        width = _step(kit, largest / height, down=True)
    return count, width, height


def _step(kit, value, down=False):
    grid = 2 * kit.grid
    steps = math.floor(round(value / grid, 6)) if down else math.ceil(round(value / grid, 6))
    return round(steps * grid, 6)
