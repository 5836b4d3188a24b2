* Comparator offset on the DAC top plates at the 4x and 1x loads, noiseless

* OPERATING POINTS
* The common modes are shares of the supply by eq. 4.5 with Cp1 = 2.5 pF and the sizing's Ccore,
* the lowest at 4x (Cs = 1.5 pF, Cr = 2.5 pF) and the highest at 1x (Cs = 25 pF, Cr = 17.5 pF).
* tests/test_offset.py holds them to the sizing. Every offset is given in LSB of the 4x setting,
* also at the 1x load, where the setting's own LSB is four times larger.
.param low_share=0.11658
.param high_share=0.44583
.param share={low_share}
.param select=1
.param vcm={share * vdd}
.param lsb={2 * vdd / 4096}
.param difference=0
.csparam low_share={low_share}
.csparam high_share={high_share}
.csparam lsb={lsb}
.csparam supply={vdd}

* TIMING
* Each decision follows one step of a conversion. The top plates are sampled while HOLD is high and
* CLK low, the switches open, HOLD falls and then CLK rises. CLK stays high for one comparator
* window, and a reset follows for the energy. No two edges share a time.
.param window=18n
.param edge=100p
.param release=2.0375n
.param hold_fall=3.0625n
.param clock_rise=4.1125n
.param reset=6n
.csparam window={window}
.csparam clock_rise={clock_rise}
.csparam reset_time={reset}

* STEP CAP
* Every decision is near balance, where a step of several regeneration time constants can flip it.
* 25 ps is the largest of 100, 50, 25 and 12.5 ps whose decisions 0.01 LSB from the offset and
* resolve times match the next halving at every corner (doc/comparator.md). At 50 ps a decision
* 0.01 LSB above the offset came out low at fast_cold.
.param step_cap=25p
.csparam step_cap={step_cap}

* SUPPLIES AND CLOCKS
* The DAC has its own supply, so that i(vdd) is the comparator's charge alone.
vdd vdda 0 {vdd}
vdac dac_supply 0 {vdd}
vhold hold 0 pwl(0 {vdd} {hold_fall} {vdd} {hold_fall + edge} 0)
vclk clk 0 pwl(0 0 {clock_rise} 0 {clock_rise + edge} {vdd}
+ {clock_rise + window} {vdd} {clock_rise + window + edge} 0)

* SAMPLING SWITCHES
* Ideal bench switches. Off, they leave 1 Tohm towards the sampled level, so each top plate keeps a
* DC path without moving from its sample.
.model sampler sw vt=0.5 vh=0.1 ron=10 roff=1e12
vsample sample 0 pwl(0 1 {release} 1 {release + edge} 0)
vsource_p source_p 0 {vcm + difference / 2}
vsource_n source_n 0 {vcm - difference / 2}
ssample_p source_p inp sample 0 sampler
ssample_n source_n inn sample 0 sampler

* DAC AT MID CODE
* Code 512 on both sides. T1 to T4 are low, so their bottom plates sit at VDDA, and every other
* element is high with its bottom plate at VSS. Both selects high give the 4x load, both low the
* 1x load.
vselect select 0 {select * vdd}
xdac inp inn 0 0 0 0 dac_supply dac_supply dac_supply
+ dac_supply dac_supply dac_supply dac_supply dac_supply dac_supply dac_supply
+ 0 0 0 0 dac_supply dac_supply dac_supply
+ dac_supply dac_supply dac_supply dac_supply dac_supply dac_supply dac_supply
+ select select dac_supply 0 cdac

xcomparator inp inn clk hold outp outn ready vdda 0 comparator

.control
set noaskquit
let half = supply / 2
let read = clock_rise + window
let decision_stop = read + 0.5e-9
let charge_from = clock_rise - 0.125e-9
let charge_to = clock_rise + window + reset_time
let energy_stop = charge_to + 0.5e-9

* CASES
* 4x load at the low and the high common mode, then the 1x load at both
compose selects values 1 1 0 0
compose shares values $&low_share $&high_share $&low_share $&high_share
let offsets = vector(4)
let resolves = vector(4)
let energies = vector(4)

let case = 0
while case lt 4
  let select = selects[case]
  let share = shares[case]
  alterparam select = $&select
  alterparam share = $&share

* OFFSET
* Bisection on the sampled difference over +-2 LSB in 9 steps, 0.008 LSB wide at the end. A
* decision not resolved by the read counts as low. An offset beyond the search ends within 0.004 LSB
* of its end, about 2 LSB, and fails the rows.
  let limit = 2 * lsb
  let low = -limit
  let high = limit
  let step = 0
  while step lt 9
    let difference = (low + high) / 2
    alterparam difference = $&difference
    reset
    tran 0.125n $&decision_stop 0 $&step_cap
    meas tran out find v(outp) at=$&read > /dev/null
    set run = "$curplot"
    setplot const
    let decided = {$run}.out
    destroy all
    if decided gt half
      let high = difference
    else
      let low = difference
    end
    let step = step + 1
  end
  let offset = (low + high) / 2
  let offsets[case] = offset / lsb

* RESOLVE TIME AND ENERGY
* Decisions 0.1 LSB either side of the offset, the slower resolve time and the larger VDDA energy
* from the CLK edge to the end of the reset that follows. A decision that has not raised READY by
* the read is given the whole window, so that no measure fails and voids the run.
  let slowest = 0
  let largest = 0
  foreach sign -1 1
    let difference = offset + $sign * 0.1 * lsb
    alterparam difference = $&difference
    reset
    tran 0.125n $&energy_stop 0 $&step_cap
    meas tran ready_end find v(ready) at=$&read > /dev/null
    meas tran charge integ i(vdd) from=$&charge_from to=$&charge_to > /dev/null
    set run = "$curplot"
    setplot const
    let resolve = window
    let ready_end = {$run}.ready_end
    if ready_end gt half
      setplot $run
      meas tran resolve trig v(clk) val=$&half rise=1 targ v(ready) val=$&half rise=1 > /dev/null
      setplot const
      let resolve = {$run}.resolve
    end
    let energy = -{$run}.charge * supply
    if resolve gt slowest
      let slowest = resolve
    end
    if energy gt largest
      let largest = energy
    end
    destroy all
  end
  let resolves[case] = slowest * 1e9
  let energies[case] = largest * 1e12
  let case = case + 1
end

* FIGURES
let figure = offsets[0]
echo "offset_4x_low_lsb = $&figure"
let figure = offsets[1]
echo "offset_4x_high_lsb = $&figure"
let figure = offsets[2]
echo "offset_1x_low_lsb = $&figure"
let figure = offsets[3]
echo "offset_1x_high_lsb = $&figure"
let figure = resolves[0]
echo "resolve_4x_low_ns = $&figure"
let figure = resolves[1]
echo "resolve_4x_high_ns = $&figure"
let figure = resolves[2]
echo "resolve_1x_low_ns = $&figure"
let figure = resolves[3]
echo "resolve_1x_high_ns = $&figure"
let figure = energies[0]
echo "energy_4x_low_pj = $&figure"
let figure = energies[1]
echo "energy_4x_high_pj = $&figure"
let figure = energies[2]
echo "energy_1x_low_pj = $&figure"
let figure = energies[3]
echo "energy_1x_high_pj = $&figure"
.endc
.end
