import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path
from typing import get_args

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
NOMINAL_CORNER = "tt"
BITS_RANGE = (1, 16)
SENSITIVITY_RANGE = (1, 4)
STEP_TOLERANCE = 1e-9

# The sizing's device facts were read off the kit at 1.08 V and 125 C, and the kit's 1.2 V devices
# take at most 10 % more. The review benches run as cold as -40 C.
SUPPLY_RANGE = (1.08, 1.32)
TEMPERATURE_RANGE = (-40.0, 125.0)

# CR_SEL<2:0> selects the reference banks
CR_CODES_MAX = 7


class SpecError(Exception):
    pass


class BoundError(SpecError):
    """A specification that the schema accepts but that the kit or the architecture can't serve."""


# TABLES

@dataclass(frozen=True)
class Block:
    name: str
    kit: str


@dataclass(frozen=True)
class Adc:
    bits: int
    thermometer_bits: int
    sensitivities: tuple[int, ...]
    conversion_ns: float

    def lsb(self, vdd, sensitivity):
        return 2 * vdd / (2**self.bits * sensitivity)


@dataclass(frozen=True)
class Supply:
    vdd: float
    vdd_min: float
    vdd_max: float


@dataclass(frozen=True)
class Temperature:
    min_c: float
    max_c: float


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp_c: float


@dataclass(frozen=True)
class Bridge:
    cr_max_pf: float
    cr_step_pf: float
    cs_min_pf: float
    cs_max_pf: float
    cp1_pf: float
    cp2_pf: float

    @property
    def cr_codes(self):
        return round(self.cr_max_pf / self.cr_step_pf)


@dataclass(frozen=True)
class Limits:
    rate_ksps_min: float
    dnl_lsb_max: float
    inl_lsb_max: float
    cds_inl_lsb_max: float
    noise_lsb_max: float
    area_um2_max: float
    energy_pj_max: float
    leakage_nw_max: float


@dataclass(frozen=True)
class Budget:
    comparator_noise_lsb: float
    sampling_noise_lsb: float
    dnl_sigma_lsb: float


@dataclass(frozen=True)
class Spec:
    block: Block
    adc: Adc
    supply: Supply
    temperature: Temperature
    corners: tuple[Corner, ...]
    bridge: Bridge
    limits: Limits
    budget: Budget

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        known = ", ".join(corner.name for corner in self.corners)
        raise SpecError(f"corner: no corner named {name!r} (the spec has {known})")


TABLES = {
    "block": Block,
    "adc": Adc,
    "supply": Supply,
    "temperature": Temperature,
    "corner": Corner,
    "bridge": Bridge,
    "limits": Limits,
    "budget": Budget,
}


def load_spec(path):
    path = Path(path)
    try:
        with path.open("rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise SpecError(f"{path}: cannot read the file: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not valid TOML: {error}") from None

    try:
        spec = _read(data)
        _check(spec)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None
    return spec


# READING

def _read(data):
    for name in data:
        if name not in TABLES:
            raise SpecError(f"{name}: unknown table")
    for name in TABLES:
        if name not in data:
            raise SpecError(f"{name}: required table is missing")

    values = {}
    for name, kind in TABLES.items():
        if kind is Corner:
            values["corners"] = _corners(data[name])
        else:
            values[name] = _table(data[name], kind, name)
    return Spec(**values)


def _corners(entries):
    if not isinstance(entries, list):
        raise SpecError(f"corner: must be an array of tables [[corner]], got {_describe(entries)}")
    return tuple(_table(entry, Corner, f"corner[{index}]") for index, entry in enumerate(entries))


def _table(data, kind, where):
    if not isinstance(data, dict):
        raise SpecError(f"{where}: must be a table, got {_describe(data)}")
    keys = [field.name for field in fields(kind)]
    for key in data:
        if key not in keys:
            raise SpecError(f"{where}.{key}: unknown key")

    values = {}
    for field in fields(kind):
        if field.name not in data:
            raise SpecError(f"{where}.{field.name}: required key is missing")
        values[field.name] = _value(data[field.name], field.type, f"{where}.{field.name}")
    return kind(**values)


def _value(value, kind, key):
    if kind is str:
        if not isinstance(value, str) or not value.strip():
            raise SpecError(f"{key}: must be a non-empty string, got {_describe(value)}")
        return value

    # TOML booleans arrive as Python ints, so refuse them before the number tests
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(f"{key}: must be an integer, got {_describe(value)}")
        return value
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{key}: must be a number, got {_describe(value)}")
        if not math.isfinite(value):
            raise SpecError(f"{key}: must be a finite number, got {_describe(value)}")
        return float(value)

    if not isinstance(value, list):
        raise SpecError(f"{key}: must be an array, got {_describe(value)}")
    item = get_args(kind)[0]
    return tuple(_value(entry, item, f"{key}[{index}]") for index, entry in enumerate(value))


def _describe(value):
    if isinstance(value, bool):
        return f"boolean {str(value).lower()}"
    if isinstance(value, int):
        return f"integer {value}"
    if isinstance(value, float):
        return f"float {value}"
    if isinstance(value, str):
        return f"string {value!r}"
    if isinstance(value, list):
        return "array"
    if isinstance(value, dict):
        return "table"
    return type(value).__name__


# CHECKS

def _require(condition, key, reason):
    if not condition:
        raise SpecError(f"{key}: {reason}")


def _check(spec):
    adc, supply, temperature, bridge = spec.adc, spec.supply, spec.temperature, spec.bridge

    # Converter
    low, high = BITS_RANGE
    _require(adc.bits >= low, "adc.bits", f"must be at least {low}, got {adc.bits}")
    _require(adc.bits <= high, "adc.bits", f"must be at most {high}, got {adc.bits}")
    _require(
        0 <= adc.thermometer_bits < adc.bits,
        "adc.thermometer_bits",
        f"must be at least 0 and below adc.bits ({adc.bits}), got {adc.thermometer_bits}",
    )
    _require(adc.conversion_ns > 0, "adc.conversion_ns", f"must be positive, got {adc.conversion_ns}")

    # Sensitivities
    _require(adc.sensitivities, "adc.sensitivities", "must list at least one sensitivity")
    low, high = SENSITIVITY_RANGE
    for index, sensitivity in enumerate(adc.sensitivities):
        key = f"adc.sensitivities[{index}]"
        _require(low <= sensitivity <= high, key, f"must be from {low} to {high}, got {sensitivity}")
        _require(sensitivity not in adc.sensitivities[:index], key, f"repeats sensitivity {sensitivity}")

    # Supply and temperature
    for name in ("vdd", "vdd_min", "vdd_max"):
        value = getattr(supply, name)
        _require(value > 0, f"supply.{name}", f"must be positive, got {value}")
    low, high = SUPPLY_RANGE
    _require(
        supply.vdd_min >= low,
        "supply.vdd_min",
        f"must be at least {low} V, the supply at which the sizing's device facts were read off the kit, "
        f"got {supply.vdd_min}",
    )
    _require(
        supply.vdd_max <= high,
        "supply.vdd_max",
        f"must be at most {high} V, the kit's 1.2 V devices with 10 % over, got {supply.vdd_max}",
    )
    supply_range = f"supply.vdd_min to supply.vdd_max ({supply.vdd_min} to {supply.vdd_max})"
    _require(
        supply.vdd_min <= supply.vdd <= supply.vdd_max,
        "supply.vdd",
        f"must lie within {supply_range}, got {supply.vdd}",
    )
    _require(
        temperature.min_c < temperature.max_c,
        "temperature.min_c",
        f"must be below temperature.max_c ({temperature.max_c}), got {temperature.min_c}",
    )
    low, high = TEMPERATURE_RANGE
    _require(
        temperature.min_c >= low,
        "temperature.min_c",
        f"must be at least {low:g} C, the coldest corner the design is simulated at, got {temperature.min_c}",
    )
    _require(
        temperature.max_c <= high,
        "temperature.max_c",
        f"must be at most {high:g} C, the temperature at which the sizing's device facts were read off the kit, "
        f"got {temperature.max_c}",
    )
    temperature_range = (
        f"temperature.min_c to temperature.max_c ({temperature.min_c} to {temperature.max_c})"
    )

    # Corners
    names = [corner.name for corner in spec.corners]
    for index, corner in enumerate(spec.corners):
        where = f"corner[{index}]"
        _require(
            corner.process in PROCESSES,
            f"{where}.process",
            f"must be one of {', '.join(PROCESSES)}, got {corner.process!r}",
        )
        _require(corner.name not in names[:index], f"{where}.name", f"repeats corner {corner.name!r}")
        _require(
            supply.vdd_min <= corner.vdd <= supply.vdd_max,
            f"{where}.vdd",
            f"must lie within {supply_range}, got {corner.vdd}",
        )
        _require(
            temperature.min_c <= corner.temp_c <= temperature.max_c,
            f"{where}.temp_c",
            f"must lie within {temperature_range}, got {corner.temp_c}",
        )
    _require(NOMINAL_CORNER in names, "corner", f"needs a corner named {NOMINAL_CORNER}")

    # Bridge
    for name in ("cr_max_pf", "cr_step_pf", "cs_min_pf"):
        value = getattr(bridge, name)
        _require(value > 0, f"bridge.{name}", f"must be positive, got {value}")
    _require(
        bridge.cr_step_pf <= bridge.cr_max_pf,
        "bridge.cr_step_pf",
        f"must not exceed bridge.cr_max_pf ({bridge.cr_max_pf}), got {bridge.cr_step_pf}",
    )
    steps = bridge.cr_max_pf / bridge.cr_step_pf
    _require(
        abs(steps - round(steps)) <= STEP_TOLERANCE,
        "bridge.cr_max_pf",
        f"must be a whole number of bridge.cr_step_pf ({bridge.cr_step_pf}), "
        f"got {bridge.cr_max_pf} ({steps:.6g} steps)",
    )
    _require(
        bridge.cr_codes <= CR_CODES_MAX,
        "bridge.cr_max_pf",
        f"must be at most {CR_CODES_MAX} steps of bridge.cr_step_pf ({bridge.cr_step_pf}), as CR_SEL has three "
        f"bits, got {bridge.cr_max_pf} ({bridge.cr_codes} steps)",
    )
    _require(
        bridge.cs_min_pf < bridge.cs_max_pf,
        "bridge.cs_min_pf",
        f"must be below bridge.cs_max_pf ({bridge.cs_max_pf}), got {bridge.cs_min_pf}",
    )
    for name in ("cp1_pf", "cp2_pf"):
        value = getattr(bridge, name)
        _require(value >= 0, f"bridge.{name}", f"must not be negative, got {value}")

    # Limits and budget
    for table, values in (("limits", spec.limits), ("budget", spec.budget)):
        for field in fields(values):
            value = getattr(values, field.name)
            _require(value > 0, f"{table}.{field.name}", f"must be positive, got {value}")
    _require(
        spec.budget.comparator_noise_lsb < spec.limits.noise_lsb_max,
        "budget.comparator_noise_lsb",
        f"must be below limits.noise_lsb_max ({spec.limits.noise_lsb_max}), "
        f"got {spec.budget.comparator_noise_lsb}",
    )
