from .circuit import Circuit, Mim, Mos

SIDES = ("P", "N")


def input_port(element, side):
    return f"{element}_{side}"


def bottom_net(element, side):
    return f"BOTTOM_{element}_{side}"


def attenuation_net(attenuator, side):
    return f"ATTENUATE{attenuator.multiple}_{side}"


def top_net(side):
    return f"TOP{side}"


def cdac_ports(sizing):
    ports = [top_net(side) for side in SIDES]
    for side in SIDES:
        ports += [input_port(element.name, side) for element in sizing.elements if element.driver]
    ports += [attenuator.select for attenuator in sizing.attenuators]
    return tuple(ports + ["VDDA", "VSS"])


def cdac_circuit(sizing):
    """Differential capacitive DAC from CdacSizing: element columns, their drivers, attenuation."""
    devices = []
    for side in SIDES:
        top = top_net(side)
        suffix = side.lower()

        # ELEMENTS
        for element in sizing.elements:
            name = element.name.lower()
            w, l = sizing.tile_size(element.tile)
            bottom = bottom_net(element.name, side) if element.driver else "VSS"
            devices += [Mim(f"{name}_{suffix}_{index}", top, bottom, w, element.first_l if index == 1 else l)
                        for index in range(1, element.tiles + 1)]
            driver = element.driver
            if driver:
                gate = input_port(element.name, side)
                devices += [
                    Mos(f"drive_{name}_{suffix}_up", "pmos", bottom, gate, "VDDA", "VDDA",
                        driver.p_w, driver.l, driver.p_fingers),
                    Mos(f"drive_{name}_{suffix}_down", "nmos", bottom, gate, "VSS", "VSS",
                        driver.n_w, driver.l, driver.n_fingers),
                ]

        # ATTENUATION
        for attenuator in sizing.attenuators:
            bottom = attenuation_net(attenuator, side)
            devices += [Mim(f"{attenuator.name}_{suffix}_{index}", top, bottom, attenuator.mim_w, attenuator.mim_l)
                        for index in range(1, attenuator.mims + 1)]
            devices.append(Mos(f"select{attenuator.multiple}_{suffix}", "nmos", bottom, attenuator.select, "VSS",
                               "VSS", attenuator.switch_w, 0.13, attenuator.switch_fingers))
    return Circuit("cdac", cdac_ports(sizing), tuple(devices))
