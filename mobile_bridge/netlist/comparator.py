from .circuit import Circuit, Mim, Mos

PORTS = ("INP", "INN", "CLK", "HOLD", "OUTP", "OUTN", "READY", "VDDA", "VSS")

# Integration nodes, the nodes that stay on one side, the latch nested around its own nodes, and
# the inputs, from the bottom of the channel up
MIRRORS = (
    (("DP", "DN"),),
    (("RDYMP", "RDYMN"), ("ENM2P", "ENM2N"), ("XP", "XN")),
    (("QP", "QN"), ("OUTP", "OUTN")),
    (("INP", "INN"),),
)


def comparator_circuit(size):
    """Two-stage dynamic comparator from ComparatorDevices."""
    n = _factory("nmos", "VSS")
    p = _factory("pmos", "VDDA")
    logic_n, logic_p, logic_l = size.logic_n_w, size.logic_p_w, size.logic_l

    devices = [
        # PREAMPLIFIER
        p("tail", "TAIL", "TAILG", "VDDA", size.tail_w, size.tail_l, size.tail_fingers),
        n("hold", "TAIL", "HOLD", "VSS", size.hold_w, size.hold_l, 2),
        p("pair_p", "DP", "INP", "TAIL", size.pair_w, size.pair_l, size.pair_fingers),
        p("pair_n", "DN", "INN", "TAIL", size.pair_w, size.pair_l, size.pair_fingers),
        n("clear_p", "DP", "CLKB", "VSS", size.clear_w, size.clear_l),
        n("clear_n", "DN", "CLKB", "VSS", size.clear_w, size.clear_l),
    ]
    devices += _integration("integrate_p", "DP", size)
    devices += _integration("integrate_n", "DN", size)

    devices += [
        # LATCH
        n("drive_p", "XP", "DP", "VSS", size.drive_w, size.latch_l, size.drive_fingers),
        n("drive_n", "XN", "DN", "VSS", size.drive_w, size.latch_l, size.drive_fingers),
        n("cross_np", "QP", "QN", "XP", size.cross_n_w, size.latch_l, size.cross_fingers),
        n("cross_nn", "QN", "QP", "XN", size.cross_n_w, size.latch_l, size.cross_fingers),
        p("cross_pp", "QP", "QN", "VDDA", size.cross_p_w, size.latch_l, size.cross_fingers),
        p("cross_pn", "QN", "QP", "VDDA", size.cross_p_w, size.latch_l, size.cross_fingers),
        p("precharge_p", "QP", "CLK", "VDDA", size.precharge_w, size.latch_l, size.precharge_fingers),
        p("precharge_n", "QN", "CLK", "VDDA", size.precharge_w, size.latch_l, size.precharge_fingers),
    ]

    # LATCH LOAD
    if size.load_w:
        devices += [
            n("load_p", "VSS", "QP", "VSS", size.load_w, size.load_l, size.load_fingers),
            n("load_n", "VSS", "QN", "VSS", size.load_w, size.load_l, size.load_fingers),
        ]

    devices += [
        # OUTPUTS
        p("out_p_up", "OUTP", "QN", "VDDA", 2 * logic_p, logic_l),
        n("out_p_down", "OUTP", "QN", "VSS", 2 * logic_n, logic_l),
        p("out_n_up", "OUTN", "QP", "VDDA", 2 * logic_p, logic_l),
        n("out_n_down", "OUTN", "QP", "VSS", 2 * logic_n, logic_l),

        # READY
        # Each NMOS stack of a NAND of QP and QN is split in two, one with QP on top and one with
        # QN on top, so that both latch nodes see the same drains, sources and inner nodes.
        p("ready_up_p", "READY", "QP", "VDDA", logic_p, logic_l),
        p("ready_up_n", "READY", "QN", "VDDA", logic_p, logic_l),
        n("ready_top_p", "READY", "QP", "RDYMP", logic_n, logic_l),
        n("ready_bottom_p", "RDYMP", "QN", "VSS", logic_n, logic_l),
        n("ready_top_n", "READY", "QN", "RDYMN", logic_n, logic_l),
        n("ready_bottom_n", "RDYMN", "QP", "VSS", logic_n, logic_l),

        # TAIL ENABLE
        p("enable_up_c", "TAILG", "CLK", "VDDA", logic_p, logic_l, 2),
        p("enable_up_p", "TAILG", "QP", "VDDA", logic_p, logic_l),
        p("enable_up_n", "TAILG", "QN", "VDDA", logic_p, logic_l),
        n("enable_down_c", "TAILG", "CLK", "ENM1", 3 * logic_n, logic_l, 2),
        n("enable_top_p", "ENM1", "QP", "ENM2P", 1.5 * logic_n, logic_l),
        n("enable_bottom_p", "ENM2P", "QN", "VSS", 1.5 * logic_n, logic_l),
        n("enable_top_n", "ENM1", "QN", "ENM2N", 1.5 * logic_n, logic_l),
        n("enable_bottom_n", "ENM2N", "QP", "VSS", 1.5 * logic_n, logic_l),

        # CLOCK
        # Two fingers each, as for the hold device and the tail enable, so that the layout can put
        # one finger on either side of the axis
        p("clock_up", "CLKB", "CLK", "VDDA", 2 * logic_p, logic_l, 2),
        n("clock_down", "CLKB", "CLK", "VSS", 2 * logic_n, logic_l, 2),
    ]
    return Circuit("comparator", PORTS, tuple(devices), MIRRORS)


def _integration(name, net, size):
    # Past MIM.g the capacitor is several equal MIMs, each its own instance, since ngspice can drop m=
    side, count = size.integration_side, size.integration_count
    if count == 1:
        return [Mim(name, net, "VSS", side, side)]
    return [Mim(f"{name}_{index}", net, "VSS", side, side) for index in range(1, count + 1)]


def _factory(kind, body):
    def make(name, drain, gate, source, w, l, fingers=1):
        return Mos(name, kind, drain, gate, source, body, w, l, fingers)
    return make
