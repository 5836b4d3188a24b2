from dataclasses import dataclass

from ..spec import BoundError
from . import dac
from .cdac import CdacSizing, size_cdac
from .comparator import ComparatorSizing, size_comparator
from .dac import UnitCapacitor
from .sar_logic import SarLogicSizing, size_sar_logic


@dataclass(frozen=True)
class BlockSizing:
    unit: UnitCapacitor
    cdac: CdacSizing
    comparator: ComparatorSizing
    sar_logic: SarLogicSizing
    mim_area_um2: dict

    @property
    def total_mim_area_um2(self):
        return sum(self.mim_area_um2.values())


def size_block(spec, kit):
    """Sizes every part of the block, or refuses the specification before anything is drawn."""
    _check_reference_step(spec, kit)
    unit = dac.unit_capacitor(spec, kit)
    cdac = size_cdac(spec, kit, unit)
    comparator = size_comparator(spec, kit)
    areas = mim_areas(spec, kit, cdac, comparator)
    total = sum(areas.values())
    if total > spec.limits.area_um2_max:
        parts = ", ".join(f"{name} {area:,.0f}" for name, area in areas.items())
        raise BoundError(
            f"limits.area_um2_max: the MIMs alone need {total:,.0f} um2 ({parts}), above the "
            f"specification's {spec.limits.area_um2_max:,.0f} um2; the DAC unit is {unit.area_um2:.4g} um2, "
            f"bound by {unit.binding}")
    sar_logic = size_sar_logic(spec, cdac, comparator, kit)
    return BlockSizing(unit=unit, cdac=cdac, comparator=comparator, sar_logic=sar_logic, mim_area_um2=areas)


def mim_areas(spec, kit, cdac, comparator):
    """Dielectric area in um2 of each part's MIMs, which no drawing of the block can go below."""
    core = 0.0
    for element in cdac.elements:
        w, l = cdac.tile_size(element.tile)
        core += w * element.first_l + (element.tiles - 1) * w * l
    devices = comparator.devices
    return {
        "Cr banks": _area(kit, spec.bridge.cr_max_pf * 1e-12),
        "core DAC": 2 * core,
        "attenuation": 2 * sum(item.mims * item.mim_w * item.mim_l for item in cdac.attenuators),
        "comparator": 2 * devices.integration_count * devices.integration_side ** 2,
    }


def _area(kit, capacitance):
    # Unrounded, since no cell draws the Cr banks yet. Smaller MIMs would need a little less dielectric for
    # their fringe but more Metal5 around it (MIM.c), so the largest legal MIMs give the floor.
    count, _ = dac.parallel_mims(kit, capacitance)
    return count * dac.side_for(kit, capacitance / count) ** 2


def _check_reference_step(spec, kit):
    side = dac.smallest_legal_side(kit)
    smallest = kit.mim_capacitance(side, side) * 1e12
    step = spec.bridge.cr_step_pf
    if step < smallest:
        raise BoundError(
            f"bridge.cr_step_pf: {step:g} pF is below the kit's smallest MIM of {smallest:.5f} pF "
            f"({side:g} um square)")
