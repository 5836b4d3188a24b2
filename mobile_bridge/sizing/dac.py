import math
from dataclasses import dataclass

from .physics import BOLTZMANN, kelvin

# Top-plate wiring and switch parasitics as a share of Ccore. It is taken high on purpose,
# since a larger CDAC lowers the sampled common mode that the comparator must handle.
TOP_PLATE_PARASITIC = 0.2


@dataclass(frozen=True)
class UnitCapacitor:
    side_um: float
    capacitance: float
    sigma: float
    area_bound_um2: dict
    binding: str

    @property
    def area_um2(self):
        return self.side_um ** 2


def smallest_legal_side(kit):
    """Smallest square MIM that meets MIM.a and MIM.f and keeps a centred TopVia1 on the grid."""
    grid = kit.grid
    side = max(kit.rule("MIM.a"), math.sqrt(kit.rule("MIM.f")))
    steps = math.ceil(round((side - kit.rule("TV1.a")) / (2 * grid), 6))
    return round(kit.rule("TV1.a") + 2 * steps * grid, 6)


def unit_capacitor(spec, kit):
    adc, budget = spec.adc, spec.budget
    hot = max(spec.corners, key=lambda c: c.temp_c)
    lsb = adc.lsb(spec.supply.vdd_min, max(adc.sensitivities))
    kt = BOLTZMANN * kelvin(hot.temp_c)

    # kT/C of both sides at the highest sensitivity, where the DAC is all sensitivity times Ccore
    units = 2 ** adc.bits
    ccore = 2 * kt / (max(adc.sensitivities) * (budget.sampling_noise_lsb * lsb) ** 2)
    noise_c = ccore / units
    noise_side = side_for(kit, noise_c)

    # mismatch at the largest carry, a thermometer element against the binary bits below it
    element = 2 ** (adc.bits - adc.thermometer_bits)
    variance_units = (2 * element - 1) / 2
    mismatch_area = variance_units * (kit.mim_mismatch_um / budget.dnl_sigma_lsb) ** 2

    kit_side = smallest_legal_side(kit)
    bounds = {
        "kT/C": noise_side ** 2,
        "mismatch": mismatch_area,
        "kit minimum MIM": kit_side ** 2,
    }
    binding = max(bounds, key=bounds.get)
    side = legal_side_at_least(kit, math.sqrt(bounds[binding]))
    return UnitCapacitor(
        side_um=side,
        capacitance=kit.mim_capacitance(side, side),
        sigma=kit.mim_sigma(side, side),
        area_bound_um2=bounds,
        binding=binding,
    )


def core_capacitance(spec, unit):
    return 2 ** spec.adc.bits * unit.capacitance * (1 + TOP_PLATE_PARASITIC)


def side_for(kit, capacitance):
    # square MIM with area and fringe terms: a s^2 + 4 f s = C
    a, f = kit.mim_area_f_per_um2, kit.mim_fringe_f_per_um
    return (-4 * f + math.sqrt(16 * f * f + 4 * a * capacitance)) / (2 * a)


def largest_legal_side(kit):
    """Largest square MIM within MIM.g on the same pitch as the smallest."""
    minimum = smallest_legal_side(kit)
    pitch = 2 * kit.grid
    steps = math.floor(round((math.sqrt(kit.rule("MIM.g")) - minimum) / pitch, 6))
    return round(minimum + steps * pitch, 6)


def parallel_mims(kit, capacitance):
    """Count and side of the equal square MIMs in parallel that give at least the capacitance."""
    largest = largest_legal_side(kit)
    count = math.ceil(round(capacitance / kit.mim_capacitance(largest, largest), 9))
    return max(count, 1), legal_side_at_least(kit, side_for(kit, capacitance / max(count, 1)))


def legal_side_at_least(kit, side):
    minimum = smallest_legal_side(kit)
    if side <= minimum:
        return minimum
    pitch = 2 * kit.grid
    steps = math.ceil(round((side - minimum) / pitch, 6))
    return round(minimum + steps * pitch, 6)
