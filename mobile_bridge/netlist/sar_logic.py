from .circuit import Circuit, Instance
from .logic import Gates

SLICE_PORTS = ("E", "DN", "FIRST", "BP", "J1", "J2", "D", "BN", "RST", "ADVD", "ADVDB", "CLR0", "CLR0DB",
               "AWAKE", "VDDL", "VDDA", "VSS")
HEAD_PORTS = ("RST", "CLKADC", "OUTP", "OUTN", "READY", "CLK", "HOLD", "RUN", "BIT9", "BIT8", "BIT7",
              "ADVD", "ADVDB", "CLR0", "CLR0DB", "AWAKE", "VDDL",
              "T1_P", "T2_P", "T3_P", "T4_P", "T5_P", "T6_P", "T7_P",
              "T1_N", "T2_N", "T3_N", "T4_N", "T5_N", "T6_N", "T7_N", "VDDA", "VSS")
FOOT_PORTS = ("DN", "RST", "DONE", "AWAKE", "VDDL", "VDDA", "VSS")

# Spine columns of the column, left to right, with the net that each cell brings to the top and
# the bottom edge of the column. A slice hands its own BP up on BUS1 and steps the two below it
# one column right, so that the head finds bits 9, 8 and 7 on BUS1, BUS2 and BUS3.
SPINES = (
    ("VSS", {"head": ("VSS", "VSS"), "slice": ("VSS", "VSS"), "foot": ("VSS", "VSS")}),
    ("VDDA", {"head": ("VDDA", "VDDA"), "slice": ("VDDA", "VDDA"), "foot": ("VDDA", "VDDA")}),
    ("VDDL", {"head": (None, "VDDL"), "slice": ("VDDL", "VDDL"), "foot": ("VDDL", None)}),
    ("AWAKE", {"head": (None, "AWAKE"), "slice": ("AWAKE", "AWAKE"), "foot": ("AWAKE", None)}),
    ("RST", {"head": (None, "RST"), "slice": ("RST", "RST"), "foot": ("RST", None)}),
    ("ADVD", {"head": (None, "ADVD"), "slice": ("ADVD", "ADVD"), "foot": (None, None)}),
    ("ADVDB", {"head": (None, "ADVDB"), "slice": ("ADVDB", "ADVDB"), "foot": (None, None)}),
    ("CLR0", {"head": (None, "CLR0"), "slice": ("CLR0", "CLR0"), "foot": (None, None)}),
    ("CLR0DB", {"head": (None, "CLR0DB"), "slice": ("CLR0DB", "CLR0DB"), "foot": (None, None)}),
    ("CHAIN", {"head": (None, "RUN"), "slice": ("E", "DN"), "foot": ("DN", None)}),
    ("FIRST", {"head": (None, "VDDA"), "slice": ("FIRST", "VSS"), "foot": (None, None)}),
    ("BUS1", {"head": (None, "BIT9"), "slice": ("BP", "J1"), "foot": (None, None)}),
    ("BUS2", {"head": (None, "BIT8"), "slice": ("J1", "J2"), "foot": (None, None)}),
    ("BUS3", {"head": (None, "BIT7"), "slice": ("J2", None), "foot": (None, None)}),
)

PORTS = ("RST", "CLKADC", "OUTP", "OUTN", "READY", "CLK", "HOLD", "DONE",
         "D9", "D8", "D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0",
         "T1_P", "T2_P", "T3_P", "T4_P", "T5_P", "T6_P", "T7_P",
         "B6_P", "B5_P", "B4_P", "B3_P", "B2_P", "B1_P", "B0_P",
         "T1_N", "T2_N", "T3_N", "T4_N", "T5_N", "T6_N", "T7_N",
         "B6_N", "B5_N", "B4_N", "B3_N", "B2_N", "B1_N", "B0_N", "VDDA", "VSS")

BITS = 10


def _gated(size):
    return Gates(size.gated_n_w, size.gated_p_w, size.gated_l, "VDDL")


def _held(size):
    return Gates(size.held_n_w, size.held_p_w, size.held_l, "VDDA")


def _broadcast(size):
    return Gates(size.broadcast_n_w, size.broadcast_p_w, size.gated_l, "VDDL")


def slice_circuit(size):
    """One bit: token latches and register control on VDDL, the register and its drivers on VDDA."""
    gated, held = _gated(size), _held(size)

    # TOKEN
    # ARM rises once the slice above is done and the comparator has been reset, DN once this bit's
    # decision has been taken. The bit is under test between the two.
    devices = gated.inverter("reset_invert", "RST", "RSTB")
    devices += gated.nand("arm_set", ("E", "ADVDB"), "ARM_SB")
    devices += gated.latch("arm", "ARM_SB", "RSTB", "ARM", "ARMB")
    devices += gated.nand("done_set", ("ARM", "ADVD"), "DN_SB")
    devices += gated.latch("done", "DN_SB", "RSTB", "DN", "DNB")

    # REGISTER CONTROL
    # While the bit is under test the register is set, which is the trial; a zero decision
    # releases the set first and clears the register one CLR0DB later.
    devices += gated.nor("trial", ("ARMB", "DN", "CLR0"), "SETK")
    devices += gated.nor("decide", ("ARMB", "DN", "CLR0DB"), "CLRK")

    # REGISTER
    # Weak long inverters hold the bit; the set and clear stacks overpower them. AWAKE in each
    # stack keeps the bit while the gated rail is down, and RST loads mid code, a one in the first
    # slice and a zero in the others.
    w, l = size.keeper_w, size.keeper_l
    devices += held.inverter("keep_q", "Q", "QB", n_w=w, p_w=w, l=l)
    devices += held.inverter("keep_qb", "QB", "Q", n_w=w, p_w=w, l=l)
    devices += held.inverter("first_invert", "FIRST", "FIRSTB")
    pull = size.register_pull_w
    devices += [
        held.nmos("set_top", "QB", "SETK", "SET_MID", w=pull, l=size.gated_l),
        held.nmos("set_bottom", "SET_MID", "AWAKE", "VSS", w=pull, l=size.gated_l),
        held.nmos("clear_top", "Q", "CLRK", "CLEAR_MID", w=pull, l=size.gated_l),
        held.nmos("clear_bottom", "CLEAR_MID", "AWAKE", "VSS", w=pull, l=size.gated_l),
        held.nmos("load_one_top", "QB", "RST", "ONE_MID", w=pull, l=size.gated_l),
        held.nmos("load_one_bottom", "ONE_MID", "FIRST", "VSS", w=pull, l=size.gated_l),
        held.nmos("load_zero_top", "Q", "RST", "ZERO_MID", w=pull, l=size.gated_l),
        held.nmos("load_zero_bottom", "ZERO_MID", "FIRSTB", "VSS", w=pull, l=size.gated_l),
    ]

    # DRIVERS
    # The cdac's own inverter puts an element's bottom plate at VDDA while its input is low, so the
    # P side takes the bit and the N side its complement.
    devices += held.inverter("bit_out", "QB", "D")
    devices += held.inverter("drive_p", "QB", "BP", n_w=size.bus_n_w, p_w=size.bus_p_w)
    devices += held.inverter("drive_n", "Q", "BN", n_w=size.bus_n_w, p_w=size.bus_p_w)
    return Circuit("sar_slice", SLICE_PORTS, tuple(devices), feedthroughs=("J1", "J2"))


def head_circuit(size):
    """Start, comparator decision, time-out, sequencing, clock and HOLD, and the thermometer decoder."""
    gated, held = _gated(size), _held(size)

    # START
    # A conversion starts on a rising edge of CLKADC after RST: the edge latch is armed while both
    # are low, and SEEN holds the edge until the next RST.
    devices = gated.inverter("reset_invert", "RST", "RSTB")
    devices += gated.nor("idle", ("CLKADC", "RST"), "IDLE")
    devices += gated.inverter("idle_invert", "IDLE", "IDLEB")
    devices += gated.latch("armed", "IDLEB", "RSTB", "ARMED", "ARMEDB")
    devices += gated.nand("edge", ("CLKADC", "ARMED"), "EDGEB")
    devices += gated.latch("seen", "EDGEB", "RSTB", "SEEN", "SEENB")
    devices += gated.nand("run", ("SEEN", "AWAKE"), "RUNB")
    devices += gated.inverter("run_invert", "RUNB", "RUN")

    # DECISION
    # A decision counts only once one output is high and the other low. The inverters on OUTP and
    # OUTN switch late and the NOR inputs early, so both outputs sagging together while the latch
    # splits, which already raises READY, give neither.
    devices += gated.inverter("ready_invert", "READY", "READYB")
    late_n, late_p = size.gated_n_w, size.late_p_w
    devices += gated.inverter("outp_invert", "OUTP", "OUTPB", n_w=late_n, p_w=late_p, l=size.late_n_l)
    devices += gated.inverter("outn_invert", "OUTN", "OUTNB", n_w=late_n, p_w=late_p, l=size.late_n_l)
    devices += gated.nor("one", ("READYB", "OUTPB", "OUTN"), "VP")
    devices += gated.nor("zero", ("READYB", "OUTNB", "OUTP"), "VN")

    # TIME-OUT
    devices += gated.delay("timeout", "CLK", "TO", size.timeout_starve_l, size.timeout_cap_w, size.timeout_cap_l,
                           cap_fingers=size.timeout_cap_fingers)

    # ADVANCE
    # CLR0DB follows CLR0 by three stages and ADVD follows the advance by five long stages and a
    # broadcast driver, so that a zero decision clears the register before DN closes it.
    devices += gated.nor("advance", ("VP", "VN", "TO"), "ADVB")
    devices += gated.inverter("advance_invert", "ADVB", "ADV")
    broadcast = _broadcast(size)
    devices += gated.nor("zero_or_late", ("VN", "TO"), "CLR0B")
    devices += broadcast.inverter("clear_invert", "CLR0B", "CLR0")
    devices += gated.inverter("clear_delay1", "CLR0", "CLR0_D1")
    devices += gated.inverter("clear_delay2", "CLR0_D1", "CLR0_D2")
    devices += broadcast.inverter("clear_delay3", "CLR0_D2", "CLR0DB")
    stages = ["ADV"] + [f"ADV_D{index}" for index in range(1, 6)]
    for index, (a, y) in enumerate(zip(stages, stages[1:]), start=1):
        devices += gated.inverter(f"advance_delay{index}", a, y, l=size.advance_l)
    devices += broadcast.inverter("advance_delay6", "ADV_D5", "ADVD")

    # ADVDB falls with ADV, before ADVD rises, and rises only once ADVD has fallen. An inverted ADVD
    # would leave both high for a stage as ADVD rises, and the token would pass two slices at once.
    devices += broadcast.nor("advance_apart", ("ADV", "ADVD"), "ADVDB")

    # SETTLING
    # The settling delay starts when the comparator has been reset and the next trial is on its
    # way to the DAC, and ends the clock's low phase.
    devices += gated.nor("settle_start", ("RUNB", "ADVD"), "SETTLE")
    devices += gated.delay("settle", "SETTLE", "SDB", size.settle_starve_l, size.settle_cap_w, size.settle_cap_l,
                           squares=2, cap_fingers=size.settle_cap_fingers)

    # FIRST DECISION
    # The DAC has held mid code and the comparator has been reset since RST, so FRESH lets the
    # first CLK rise without the settling delay. ADVD clears it, as it would end the settling delay,
    # since an earlier clear would drop CLK before a zero decision has cleared its bit.
    devices += gated.inverter("advance_end", "ADVD", "ADVDN")
    devices += gated.latch("fresh", "RSTB", "ADVDN", "FRESH", "FRESHB")
    devices += gated.nand("settled", ("SDB", "FRESHB"), "GO")

    # CLOCK AND HOLD
    # CLK needs HOLD low and HOLD needs CLK low, so the two never overlap. Both sit on VDDA, so the
    # comparator stays held and unclocked while the gated rail is down. RUN reaches them through a
    # NAND with AWAKE, since a gated output left halfway by the sagging rail would otherwise draw
    # current through both halves of an ungated gate. GO is safe behind RUN_H in the same stack.
    devices += held.nand("run_isolate", ("RUN", "AWAKE"), "RUN_HB")
    devices += held.inverter("run_held", "RUN_HB", "RUN_H")
    devices += held.nand("clock_gate", ("RUN_H", "GO", "HOLDB"), "CLKB")
    devices += held.inverter("clock_drive", "CLKB", "CLK", n_w=size.clock_n_w, p_w=size.clock_p_w)
    devices += held.nor("hold_gate", ("RUN_H", "CLK"), "HOLD")
    devices += held.inverter("hold_invert", "HOLD", "HOLDB")

    # THERMOMETER DECODER
    # Element k of the N side is up (input low) when the top three bits count k or more, and
    # element k of the P side takes the count 8 - k.
    devices += held.nor("count1", ("BIT9", "BIT8", "BIT7"), "T1_N")
    devices += held.nor("count2", ("BIT9", "BIT8"), "T2_N")
    devices += held.nand("low_pair", ("BIT8", "BIT7"), "LOW_PAIRB")
    devices += held.inverter("low_pair_invert", "LOW_PAIRB", "LOW_PAIR")
    devices += held.nor("count3", ("BIT9", "LOW_PAIR"), "T3_N")
    devices += held.inverter("count4", "BIT9", "T4_N")
    devices += held.nor("low_any", ("BIT8", "BIT7"), "LOW_NONE")
    devices += held.inverter("low_any_invert", "LOW_NONE", "LOW_ANY")
    devices += held.nand("count5", ("BIT9", "LOW_ANY"), "T5_N")
    devices += held.nand("count6", ("BIT9", "BIT8"), "T6_N")
    devices += held.nand("count7", ("BIT9", "BIT8", "BIT7"), "T7_N")
    for k in range(1, 8):
        devices += held.inverter(f"mirror{k}", f"T{k}_N", f"T{8 - k}_P")
    return Circuit("sar_head", HEAD_PORTS, tuple(devices))


def foot_circuit(size):
    """DONE latch and the header that powers VDDL, all on VDDA."""
    held = _held(size)
    devices = held.inverter("reset_invert", "RST", "RSTB")

    # DN comes from the gated rail, so AWAKE isolates it as RUN is in the head
    devices += held.nand("done_invert", ("DN", "AWAKE"), "DN_B")
    devices += held.latch("done", "DN_B", "RSTB", "DONE_Q", "DONE_QB")
    devices += held.inverter("done_out", "DONE_QB", "DONE")
    devices += held.inverter("awake_out", "DONE_Q", "AWAKE", n_w=size.bus_n_w, p_w=size.bus_p_w)
    devices += held.inverter("header_gate", "DONE_QB", "HEADER_G")

    # HEADER
    # The header is on from RST to DONE. The decoupling gate on VDDL carries the gated logic's
    # switching charge, so that the rail does not sag while a decision is passed on.
    devices += [
        held.pmos("header", "VDDL", "HEADER_G", "VDDA", w=size.header_w, l=size.header_l),
        held.nmos("decouple", "VSS", "VDDL", "VSS", w=size.decouple_w, l=size.decouple_l),
    ]
    return Circuit("sar_foot", FOOT_PORTS, tuple(devices))


def sar_logic_circuit(size):
    head, slice_, foot = head_circuit(size), slice_circuit(size), foot_circuit(size)
    rails = ("VDDA", "VSS")
    broadcast = ("RST", "ADVD", "ADVDB", "CLR0", "CLR0DB", "AWAKE", "VDDL")
    instances = [Instance("head", head, tuple({
        "BIT9": "BIT9", "BIT8": "BIT8", "BIT7": "BIT7", "RUN": "DONE10",
    }.get(port, port) for port in HEAD_PORTS))]

    # Slice k hands DN to slice k - 1 and its bit up the bus. The head ties the first slice's
    # FIRST high, and every slice ties the next one's low. The two bus nets below slice 0 reach no
    # cell.
    def bit(k):
        if k >= BITS - 3:
            return f"BIT{k}"
        if k >= 0:
            return f"B{k}_P"
        return f"BUS_END{-k}"

    for k in range(BITS - 1, -1, -1):
        nets = {
            "E": f"DONE{k + 1}", "DN": f"DONE{k}", "FIRST": "VDDA" if k == BITS - 1 else "VSS",
            "BP": bit(k), "J1": bit(k - 1), "J2": bit(k - 2), "D": f"D{k}",
            "BN": f"B{k}_N" if k < BITS - 3 else f"SPARE{k}_N",
        }
        for net in broadcast + rails:
            nets[net] = net
        instances.append(Instance(f"slice{k}", slice_, tuple(nets[port] for port in SLICE_PORTS)))

    foot_nets = {"DN": "DONE0"}
    instances.append(Instance("foot", foot, tuple(foot_nets.get(port, port) for port in FOOT_PORTS)))
    return Circuit("sar_logic", PORTS, tuple(instances))
