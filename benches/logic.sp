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
* RST loads mid code and powers the gated rail, and CLKADC starts the conversion 15 ns after RST
* falls.
.param reset_end=10n
.param start=25n
.param edge=100p
.csparam start={start}
.csparam reset_read={reset_end - 2n}

vdd vdda 0 {vdd}
vdac dac_supply 0 {vdd}
vrst rst 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end + edge} 0)
vclkadc clkadc 0 pwl(0 0 {start} 0 {start + edge} {vdd})

* TRIAL ON THE N SIDE
* An element of the N side is up, its input low, for each unit of the trial. The trial node, a
* volt for a thousand units, follows the element inputs through a 100 ps pole. Every step of the
* stand-in is a tanh.
.func up(x) = 0.5 * (1 + tanh((half - x) * 20))
ctrial trial 0 100f
btrial 0 trial i = 1u * (128 * (up(v(t1_n)) + up(v(t2_n)) + up(v(t3_n)) + up(v(t4_n)) + up(v(t5_n))
+ + up(v(t6_n)) + up(v(t7_n))) + 64 * up(v(b6_n)) + 32 * up(v(b5_n)) + 16 * up(v(b4_n))
+ + 8 * up(v(b3_n)) + 4 * up(v(b2_n)) + 2 * up(v(b1_n)) + up(v(b0_n)) - 1000 * v(trial))

* The bit under test is the lowest one set in the trial. A stuck binary bit, 0 to 6, gets no
* READY while it is under test, and a stuck value of 10 stops every bit.
bunder under 0 v = (stuck > 9) + (stuck == 0) * up(v(b0_n))
+ + (stuck == 1) * up(v(b1_n)) * (1 - up(v(b0_n)))
+ + (stuck == 2) * up(v(b2_n)) * (1 - up(v(b0_n))) * (1 - up(v(b1_n)))
+ + (stuck == 3) * up(v(b3_n)) * (1 - up(v(b0_n))) * (1 - up(v(b1_n))) * (1 - up(v(b2_n)))
+ + (stuck == 4) * up(v(b4_n)) * (1 - up(v(b0_n))) * (1 - up(v(b1_n))) * (1 - up(v(b2_n))) * (1 - up(v(b3_n)))
+ + (stuck == 5) * up(v(b5_n)) * (1 - up(v(b0_n))) * (1 - up(v(b1_n))) * (1 - up(v(b2_n))) * (1 - up(v(b3_n))) * (1 - up(v(b4_n)))
+ + (stuck == 6) * up(v(b6_n)) * (1 - up(v(b0_n))) * (1 - up(v(b1_n))) * (1 - up(v(b2_n))) * (1 - up(v(b3_n))) * (1 - up(v(b4_n))) * (1 - up(v(b5_n)))

* RAMP
* The ramp climbs one volt in the resolve time while CLK is high and falls back in 0.1 ns when it
* is low, and READY rises as it passes one volt. The decision tracks the trial through a 1 ns
* pole until the ramp reaches 0.7 V and holds from there, so that a bit cleared after READY can't
* turn it. Faster poles left ngspice short of a step at fast_cold.
.func above(x, level) = 0.5 * (1 + tanh((x - level) * 50))
cramp ramp 0 1p
bramp 0 ramp i = above(v(clk), half) * (1 - above(v(ramp), 2)) * (1 - above(v(under), 0.5)) * 1p / resolve
+ - (1 - above(v(clk), half)) * v(ramp) / 100
bdecide decide 0 v = 0.5 * (1 + tanh((code + 0.5 - 1000 * v(trial)) * 4))
cheld held 0 10f
bhold 0 held i = (v(decide) - v(held)) * 10u * (1 - above(v(ramp), 0.7))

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
* The thermometer carry from 383 to 384, code 0 and 1023 with bit 5 stuck at every corner. The run
* at the highest supply, fast_cold among the corners, where a conversion costs least, adds codes 1,
* 511, 512 and 1023, and the run at the lowest, slow_hot, where the time is shortest, adds 682 with
* every decision sagging. The stuck bit is written one up, since compose misreads a negative value.
* A case runs 300 ns, 0.75 times that at the highest supply and 1.45 times at the lowest, past the
* latest DONE of the extracted column at each corner (doc/sar_logic.md).
compose codes values 383 384 0 1023 1 511 512 1023 682
compose stucks values 0 0 0 6 0 0 0 0 0
compose sags values 0 0 0 0 0 0 0 0 1
compose order values 0 1 2 3 4 5 6 7
let count = 4
let stretch = 1
if supply < 1.1
  compose order values 0 1 2 3 8
  let count = 5
  let stretch = 1.45
end
if supply > 1.25
  let count = 8
  let stretch = 0.75
end
echo "logic_supply $&supply"
echo "logic_count $&count"

let case = 0
while case lt count
  let pick = order[case]
  let code = codes[pick]
  let stuck = stucks[pick] - 1
  let sag = sags[pick]
  let stop = 300e-9 * stretch
  let leakage_from = stop - 40e-9
  alterparam code = $&code
  alterparam stuck = $&stuck
  alterparam sag = $&sag
  reset

* The step stays at ngspice's default limit of 0.1 ns. With a limit of 0.3, 0.7 or 1 ns the run
* stopped with a timestep too small within its first 120 ns, and an earlier stand-in of hard steps
* read wrong codes at 0.2 ns.
  tran 0.1n $&stop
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
* VDDA current over the last 40 ns, for the reader alone, since DONE may fall inside it
  meas tran leakage avg i(vdd) from=$&leakage_from to=$&stop > /dev/null
  let figure = -leakage * 1e9
  echo "logic_leakage $&case $&figure"

* WAVEFORMS
* CLKADC, CLK, HOLD and DONE at the simulator's own time points
  set wavefile = logic_case$&case
  wrdata $wavefile v(clkadc) v(clk) v(hold) v(done)

* EARLY STOP
* A case without a stuck bit that reads another code ends the run, and logic_codes fails on it.
  let read = 0
  let weight = 512
  foreach out d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran level find v($out) at=$&stop > /dev/null
    if level gt half
      let read = read + weight
    end
    let weight = weight / 2
  end
  set stopping = 0
  if stuck lt 0
    if read ne code
      set stopping = 1
    end
  end
  destroy all
  let case = case + 1
  if $stopping eq 1
    echo "logic_stop $&case"
    break
  end
end
.endc
.end
