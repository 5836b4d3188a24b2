* SAR logic asleep after DONE: supply current at the operating point

* STATE
* RST low and CLKADC high, as after a conversion, with the comparator reset. Nodeset steers the
* bistable operating point to DONE high, the gated rail down and the register at code 0. With the
* top cell's nets alone it found DONE at 0.98 V and 25 uA at slow_hot, so the DONE latch is named
* too, as the schematic names it, and the deck runs on the schematic alone. The element outputs
* load only their own gates here, since the cdac's drivers have their own supply.
vdd vdda 0 {vdd}
vrst rst 0 0
vclkadc clkadc 0 {vdd}
vready ready 0 0
voutp outp 0 0
voutn outn 0 0
xdut rst clkadc outp outn ready clk hold done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ t1_p t2_p t3_p t4_p t5_p t6_p t7_p b6_p b5_p b4_p b3_p b2_p b1_p b0_p
+ t1_n t2_n t3_n t4_n t5_n t6_n t7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n vdda 0 sar_logic
.nodeset v(done)={vdd} v(hold)={vdd} v(xdut.awake)=0 v(xdut.vddl)=0.3
+ v(xdut.xfoot.done_q)={vdd} v(xdut.xfoot.done_qb)=0 v(xdut.xfoot.header_g)={vdd}
+ v(d9)=0 v(d8)=0 v(d7)=0 v(d6)=0 v(d5)=0 v(d4)=0 v(d3)=0 v(d2)=0 v(d1)=0 v(d0)=0

.control
op
let leakage = -i(vdd) * 1e9
let power = leakage * v(vdda)
let done_level = v(done)
let gated_rail = v(xdut.vddl)
echo "leakage_na = $&leakage"
echo "leakage_nw = $&power"
echo "done_v = $&done_level"
echo "gated_rail_v = $&gated_rail"
.endc
.end
