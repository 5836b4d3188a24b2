from dataclasses import dataclass


@dataclass(frozen=True)
class Sample:
    cs: float
    cr: float
    vdd: float
    vp: float
    vn: float

    @property
    def vd(self):
        return self.vp - self.vn

    @property
    def vcm(self):
        return (self.vp + self.vn) / 2


def sample(cs, cr, cdac, cp1, vdd):
    """Top-plate voltages after both bridge phases, eq. 4.5 of Low Power Versatile All-Dynamic Sensor Interfaces, section 4.2.2."""
    total = cs + cr + cdac + cp1
    return Sample(cs=cs, cr=cr, vdd=vdd, vp=cs / total * vdd, vn=cr / total * vdd)


def lowest_common_mode(spec, cdac, vdd):
    """Lowest sampled common mode over the Cr codes in use and the sensor range, at one DAC capacitance."""
    return min(_samples(spec, cdac, vdd), key=lambda s: s.vcm)


def highest_common_mode(spec, cdac, vdd):
    """Highest sampled common mode over the Cr codes in use and the sensor range, at one DAC capacitance."""
    return max(_samples(spec, cdac, vdd), key=lambda s: s.vcm)


def _samples(spec, cdac, vdd):
    bridge = spec.bridge
    return [
        sample(cs * 1e-12, code * bridge.cr_step_pf * 1e-12, cdac, bridge.cp1_pf * 1e-12, vdd)
        for code in range(1, bridge.cr_codes + 1)
        for cs in (bridge.cs_min_pf, bridge.cs_max_pf)
    ]
