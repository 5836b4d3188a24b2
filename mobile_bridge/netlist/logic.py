from .circuit import Mos


class Gates:
    """Own logic cells from sg13_lv_nmos and sg13_lv_pmos, each a list of devices whose names
    start with the gate's name. Every PMOS body is on VDDA, so a gate on the gated rail keeps its
    well at the ungated supply."""

    def __init__(self, n_w, p_w, l, supply, ground="VSS", well="VDDA"):
        self.n_w, self.p_w, self.l = n_w, p_w, l
        self.supply, self.ground, self.well = supply, ground, well

    def nmos(self, name, drain, gate, source, w=None, l=None, fingers=1):
        return Mos(name, "nmos", drain, gate, source, self.ground, w or self.n_w, l or self.l, fingers)

    def pmos(self, name, drain, gate, source, w=None, l=None):
        return Mos(name, "pmos", drain, gate, source, self.well, w or self.p_w, l or self.l)

    def inverter(self, name, a, y, n_w=None, p_w=None, l=None):
        return [self.nmos(f"{name}_n", y, a, self.ground, n_w, l),
                self.pmos(f"{name}_p", y, a, self.supply, p_w, l)]

    def nand(self, name, inputs, y, l=None):
        # Each series device is as wide as the stack is tall
        devices = [self.pmos(f"{name}_p{index}", y, a, self.supply, l=l) for index, a in enumerate(inputs)]
        devices += self._stack(name, "n", inputs, y, self.ground, len(inputs) * self.n_w, l)
        return devices

    def nor(self, name, inputs, y, l=None):
        devices = [self.nmos(f"{name}_n{index}", y, a, self.ground, l=l) for index, a in enumerate(inputs)]
        devices += self._stack(name, "p", inputs, y, self.supply, len(inputs) * self.p_w, l)
        return devices

    def latch(self, name, set_low, reset_low, q, qb, l=None):
        """Set-reset latch of two NANDs, set and reset active low; with both low, both outputs are high."""
        return self.nand(f"{name}_q", (set_low, qb), q, l) + self.nand(f"{name}_qb", (reset_low, q), qb, l)

    def delay(self, name, a, y, starve_l, cap_w, cap_l, squares=3, cap_fingers=1):
        """Rising edge delayed, falling edge fast: a long NMOS discharges a gate capacitor slowly
        after A rises, a PMOS recharges it at once when A falls, and inverters square the ramp. Y
        follows A with three of them and is its complement with two."""
        ramp = f"{name}_ramp"
        devices = [
            self.pmos(f"{name}_reset", ramp, a, self.supply, w=2 * self.p_w),
            self.nmos(f"{name}_starve", ramp, a, self.ground, l=starve_l),
            self.nmos(f"{name}_cap", self.ground, ramp, self.ground, w=cap_w, l=cap_l, fingers=cap_fingers),
        ]
        stages = [ramp] + [f"{name}_edge{index}" for index in range(1, squares)] + [y]
        for index, (input_net, output) in enumerate(zip(stages, stages[1:]), start=1):
            devices += self.inverter(f"{name}_square{index}", input_net, output)
        return devices

    def _stack(self, name, kind, inputs, top, bottom, w, l):
        make = self.nmos if kind == "n" else self.pmos
        devices = []
        upper = top
        for index, a in enumerate(inputs):
            lower = bottom if index == len(inputs) - 1 else f"{name}_{kind}s{index}"
            devices.append(make(f"{name}_{kind}{index}", upper, a, lower, w, l))
            upper = lower
        return devices
