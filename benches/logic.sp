* SAR logic with sources standing in for the comparator, on the cdac's inputs

* STAND-IN COMPARATOR
* Each CLK is answered with READY after the resolve time, and the decision is that of a comparator
* whose input sits at the centre of the code asked for: high while the trial the N side's inputs
* spell is at most that code. The resolve time is the comparator's at slow_hot and the highest 4x
* common mode on the schematic (make review), used at every corner. A stuck bit gets no READY at
* all, and a sagging case holds both outputs at half the supply for a while before they split.
.param code=512
.param stuck=-1
.param sag=0
.param resolve=3.07n
.param sag_time=2n
.param half={vdd / 2}
.csparam supply={vdd}

* TIMING
* RST loads mid code and powers the gated rail, CLKADC starts the conversion 20 ns after RST falls,
* and the run ends well after the 300 ns a conversion may take.
.param reset_end=20n
.param start=40n
.param edge=100p
.param stop=440n
.csparam start={start}
.csparam stop={stop}
.csparam reset_read={reset_end - 2n}

vdd vdda 0 {vdd}
vdac dac_supply 0 {vdd}
vrst rst 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end + edge} 0)
vclkadc clkadc 0 pwl(0 0 {start} 0 {start + edge} {vdd})

* TRIAL ON THE N SIDE
* An element of the N side is up, its input low, for each unit of the trial.
btrial trial 0 v = 128 * (u(half - v(t1_n)) + u(half - v(t2_n)) + u(half - v(t3_n)) + u(half - v(t4_n))
+ + u(half - v(t5_n)) + u(half - v(t6_n)) + u(half - v(t7_n)))
+ + 64 * u(half - v(b6_n)) + 32 * u(half - v(b5_n)) + 16 * u(half - v(b4_n)) + 8 * u(half - v(b3_n))
+ + 4 * u(half - v(b2_n)) + 2 * u(half - v(b1_n)) + u(half - v(b0_n))

* The bit under test is the lowest one set in the trial. A stuck value of 10 stops every bit.
.param stuck_weight={stuck >= 0 ? 2 ** stuck : 0.5}
bunder under 0 v = (stuck > 9) + (stuck >= 0) * (stuck <= 9) *
+ (abs(v(trial) - 2 * stuck_weight * floor(v(trial) / (2 * stuck_weight)) - stuck_weight) < 0.5)

* RAMP
* The ramp climbs one volt in the resolve time while CLK is high and falls back in 0.1 ns when it
* is low; READY rises as it passes one volt.
cramp ramp 0 1p
bramp 0 ramp i = v(clk) > half ? (v(ramp) < 2) * (1 - (v(under) > 0.5)) * 1p / resolve : -v(ramp) / 100
bdecide decide 0 v = u(code - v(trial) + 0.5)
btrack track 0 v = v(ramp) < 0.9
cheld held 0 10f
shold decide held track 0 tracker
.model tracker sw vt=0.5 vh=0.1 ron=100 roff=1e12

* OUTPUTS
* tanh steps a few tens of ps wide. In a sagging case both outputs first rise to half the supply.
.param steep=50
bready ready 0 v = vdd * 0.5 * (1 + tanh(steep * (v(ramp) - 1)))
bsplit split 0 v = 0.5 * (1 + tanh(steep * (v(ramp) - 1 - sag * sag_time / resolve)))
boutp outp 0 v = v(ready) * (sag * 0.5 * (1 - v(split)) + v(split) * v(held))
boutn outn 0 v = v(ready) * (sag * 0.5 * (1 - v(split)) + v(split) * (1 - v(held)))

* LOGIC AND LOAD
* The cdac's drivers load every element output, with both attenuators on and the top plates held.
* Its drivers have their own supply, so that i(vdd) is the logic's alone.
vtop top 0 0.3
vselect select 0 {vdd}
xdut rst clkadc outp outn ready clk hold done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ t1_p t2_p t3_p t4_p t5_p t6_p t7_p b6_p b5_p b4_p b3_p b2_p b1_p b0_p
+ t1_n t2_n t3_n t4_n t5_n t6_n t7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n vdda 0 sar_logic
xdac top top t1_p t2_p t3_p t4_p t5_p t6_p t7_p b6_p b5_p b4_p b3_p b2_p b1_p b0_p
+ t1_n t2_n t3_n t4_n t5_n t6_n t7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n select select dac_supply 0 cdac

.control
set noaskquit
let half = supply / 2

* CASES
* Codes 0, 1, 511, 512 and 1023, the thermometer carry from 383 to 384, 1023 with bit 5 stuck,
* no READY at all, and 682 with every decision sagging.
* The stuck bit is written one up, since compose misreads a negative value.
compose codes values 0 1 511 512 1023 383 384 1023 0 682
compose stucks values 0 0 0 0 0 0 0 6 11 0
compose sags values 0 0 0 0 0 0 0 0 0 1
let count = length(codes)
let leakage_from = stop - 40e-9

let case = 0
while case lt count
  let code = codes[case]
  let stuck = stucks[case] - 1
  let sag = sags[case]
  alterparam code = $&code
  alterparam stuck = $&stuck
  alterparam sag = $&sag
  reset
  tran 20p $&stop
  echo "logic_case $&case code $&code stuck $&stuck sag $&sag"

* STATES
* Every output at the end of the run, and the element inputs while RST holds mid code
  foreach out done hold clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 t1_p t2_p t3_p t4_p t5_p t6_p t7_p b6_p b5_p b4_p b3_p b2_p b1_p b0_p t1_n t2_n t3_n t4_n t5_n t6_n t7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n
    meas tran level find v($out) at=$&stop > /dev/null
    echo "logic_end $&case $out $&level"
  end
  foreach out t1_p t2_p t3_p t4_p t5_p t6_p t7_p b6_p b5_p b4_p b3_p b2_p b1_p b0_p t1_n t2_n t3_n t4_n t5_n t6_n t7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n
    meas tran level find v($out) at=$&reset_read > /dev/null
    echo "logic_reset $&case $out $&level"
  end

* LEAKAGE
* VDDA current over the last 40 ns, after DONE has turned the header off
  meas tran leakage avg i(vdd) from=$&leakage_from to=$&stop > /dev/null
  let figure = -leakage * 1e9
  echo "logic_leakage $&case $&figure"

* WAVEFORMS
* The edges of CLK, HOLD and DONE, on a 20 ps grid. linearize makes a plot of its own, so it comes last.
  linearize v(clkadc) v(clk) v(hold) v(done)
  set wavefile = logic_case$&case
  wrdata $wavefile v(clkadc) v(clk) v(hold) v(done)
  destroy all
  let case = case + 1
end
.endc
.end
