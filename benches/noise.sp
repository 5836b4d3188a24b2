* Comparator noise at the lowest 4x common mode: .noise density, then a trnoise S-curve

* OPERATING POINT
* The common mode is the sizing's lowest at 4x, a share of the supply by eq. 4.5 with Cs = 1.5 pF,
* Cr = 2.5 pF, Cp1 = 2.5 pF and the sizing's Ccore. tests/test_noise.py holds it to the sizing.
.param share=0.11658
.param vcm={share * vdd}
.param lsb={2 * vdd / 4096}

* TIMING
* The window is the comparator window a bit of the sizing report, at every corner. Each decision
* evaluates for the window and resets for 6 ns. The decisions run in transients of six, one at each
* level, so that a run samples many times the offset that each transient draws from ngspice's 1/f
* generator (doc/comparator.md, Low frequency). Each transient is one batch of the post script's
* batch-means error.
.param window=18n
.param reset=6n
.param period={window + reset}
.param start=6.125n
.param chunk=6
.csparam chunk={chunk}
.csparam window={window}
.csparam period={period}
.csparam start={start}
.csparam lsb={lsb}
.csparam supply={vdd}

* DECISIONS
* CI runs the short form: 378 decisions at a corner above 100 C, where the noise is sized and the
* margin to the row is least, and 252 at the others. A model of the bench puts 97 % of runs of 252
* within 20 % of the truth with the prediction right (mobile_bridge/measure/noise_model.py). The deck reads its temperature
* from a behavioural source at the operating point. make noise runs the full form, with the count
* set by noise_decisions in .spiceinit at every corner.
.param hot_decisions=378
.param cool_decisions=252
.param hot_above=100
.csparam hot_decisions={hot_decisions}
.csparam cool_decisions={cool_decisions}
.csparam hot_above={hot_above}
btemperature temperature 0 v=temper

* PREDICTED SIGMA
* The levels sit at 0.8, 1.2 and 1.6 predicted sigmas either side of the offset. The prediction
* takes the .noise white density over twice the integration time, the time in which half the pair
* current at the .noise operating point lifts the integration capacitance to take-over, and adds
* the 1/f part from the CDS frequency up to the integration's bandwidth. The bench reads 0.80 of
* that hand figure at slow_hot (doc/comparator.md, Predicted sigma). The capacitance and take-over
* level are the sizing's (tests/test_noise.py).
.param integration_capacitance=493.8f
.param takeover_level=0.47
.param cds_frequency=100k
.param prediction_ratio=0.80
.csparam integration_capacitance={integration_capacitance}
.csparam takeover_level={takeover_level}
.csparam cds_frequency={cds_frequency}
.csparam prediction_ratio={prediction_ratio}

* EARLY STOP
* A run ends after the transient in which 12 decisions in a row, two passes over the levels, have
* missed the window, and before its decisions when the offset search finds no balance. The post
* script then prints a fixed figure past the row.
.param stop_count=12
.csparam stop_count={stop_count}

* TRNOISE
* One sample every 0.5 ns, linear in between. The clock and level edges sit off that grid, since
* ngspice stops with a timestep too small where a noise sample and a source edge fall together.
* flicker_scale = 0 leaves the 1/f part out, for the check of the white noise equation.
.param noise_step=0.5n
.csparam noise_step={noise_step}
.param white=0
.param flicker=0
.param flicker_scale=1
.csparam flicker_scale={flicker_scale}

* STEP CAP
* Every decision lies near balance, where a step of several regeneration time constants can flip
* it. 25 ps is the largest of 100, 50, 25 and 12 ps whose noiseless decisions 0.1 and 0.01 LSB
* either side of the offset match the next halving, with resolve times within 1 %, at every corner
* (benches/step.sp, doc/comparator.md). The deck runs at 24 ps, which decides as 25 and 12 ps do in
* the same runs, because at 25 ps ngspice stopped it with a timestep too small at the end of the
* first level edge, four steps after its start. The offset search and the decisions both use it.
.param decision_cap=24p
.csparam decision_cap={decision_cap}

* SEARCHES
* Set by the control section: the six levels of a transient, the clock level before the first
* edge, and the forcing resistors that hold the integration operating point for .noise.
.param level0=0
.param level1=0
.param level2=0
.param level3=0
.param level4=0
.param level5=0
.param idle=0
.param force=1e15

* SUPPLY AND CLOCK
vdd vdda 0 {vdd}
vhold hold 0 0
vclk clk 0 pulse({idle} {vdd} {start} 100p 100p {window - 100p} {period})

* INPUTS
* Decision k of a transient sees level k, set during the reset before it. The two noise sources are
* independent.
vcm cm 0 {vcm}
vnoise_p noise_p cm trnoise({white} {noise_step} 1 {flicker})
vnoise_n noise_n cm trnoise({white} {noise_step} 1 {flicker})
elevel_p inp noise_p level 0 0.5
elevel_n inn noise_n level 0 -0.5
vlevel level 0 dc 0 ac 1 pwl(0 {level0} {1*period+1.0625n} {level0}
+ {1*period+1.1625n} {level1} {2*period+1.0625n} {level1}
+ {2*period+1.1625n} {level2} {3*period+1.0625n} {level2}
+ {3*period+1.1625n} {level3} {4*period+1.0625n} {level3}
+ {4*period+1.1625n} {level4} {5*period+1.0625n} {level4}
+ {5*period+1.1625n} {level5})

xcomparator inp inn clk hold outp outn ready vdda 0 comparator

* INTEGRATION OPERATING POINT
* For .noise the resistors hold DP and DN at half the take-over level and the tail gate at VSS,
* with CLK high. They are 1e15 ohm in every transient run.
vforce_p force_p 0 0.195
vforce_n force_n 0 0.195
vforce_tail force_tail 0 0
rforce_p force_p xcomparator.dp {force} noisy=0
rforce_n force_n xcomparator.dn {force} noisy=0
rforce_tail force_tail xcomparator.tailg {force} noisy=0
bdensity density 0 v = i(vforce_p) - i(vforce_n)

.control
set noaskquit
let nominal_window = window
let cycle = period
let half = supply / 2
let f_low = 1e5
let f_high = 1e8

* LEVELS IN PREDICTED SIGMAS
* Transient b takes them from position b mod 6 of this order on, so that each level is first in
* one transient of six.
let multiples = vector(6)
let multiples[0] = 1.6
let multiples[1] = -0.8
let multiples[2] = 1.2
let multiples[3] = -1.6
let multiples[4] = 0.8
let multiples[5] = -1.2

* DENSITY
* Input-referred density of the differential input, fitted as white + K / f through 100 kHz and
* 100 MHz. Each input then gets half of it: white samples of rms sqrt(S / (4 dt)), and 1/f of
* amplitude sqrt(pi K / 2), since ngspice's 1/f generator gives K = amplitude^2 / pi.
alterparam idle = $&supply
alterparam force = 1
reset
op
set run = "$curplot"
setplot const
let corner_temperature = {$run}.temperature
let pair_current = {$run}.vforce_p#branch + {$run}.vforce_n#branch
noise v(density) vlevel dec 10 $&f_low 1e9
setplot previous
set spectrum = "$curplot"
setplot const
let density = {$spectrum}.inoise_spectrum^2
let s_low = density[0]
let s_mid = density[20]
let s_high = density[30]
let white_density = (s_high * f_high - s_low * f_low) / (f_high - f_low)
let flicker_k = (s_low - white_density) * f_low
let fit_error = (white_density + flicker_k / 1e7) / s_mid - 1
let white_amplitude = sqrt(white_density / (4 * noise_step))
let flicker_amplitude = sqrt(3.141592653589793 * flicker_k / 2) * flicker_scale
echo "white_density = $&white_density"
echo "flicker_k = $&flicker_k"
echo "fit_error_10mhz = $&fit_error"
echo "white_amplitude = $&white_amplitude"
echo "flicker_amplitude = $&flicker_amplitude"
echo "noise_step = $&noise_step"
echo "flicker_scale = $&flicker_scale"

* PREDICTION
let integration_time = 2 * integration_capacitance * takeover_level / pair_current
let white_part = white_density / (2 * integration_time)
let flicker_part = flicker_k * ln(1 / (2 * integration_time * cds_frequency))
let predicted_lsb = prediction_ratio * sqrt(white_part + flicker_part) / lsb
echo "pair_current = $&pair_current"
echo "integration_capacitance = $&integration_capacitance"
echo "takeover_level = $&takeover_level"
echo "cds_frequency = $&cds_frequency"
echo "prediction_ratio = $&prediction_ratio"
echo "supply = $&supply"
echo "predicted_lsb = $&predicted_lsb"
destroy all
alterparam idle = 0
alterparam force = 1e15

* OFFSET
* Bisection on noiseless single decisions over +-20 mV in 12 steps, under 0.02 LSB wide at the end,
* with CLK high for two windows so that a slow comparator still decides. One that has not resolved
* by then counts as low, so a comparator that never decides ends at the top of the search, and the
* run stops there before its decisions.
let long_window = 2 * nominal_window
alterparam window = $&long_window
let limit = 20e-3
let low = -limit
let high = limit
let step = 0
let read = start + long_window
let stop = read + 0.5e-9
while step < 12
  let centre = (low + high) / 2
  alterparam level0 = $&centre
  reset
  tran 0.125n $&stop 0 $&decision_cap
  meas tran out find v(outp) at=$&read > /dev/null
  set run = "$curplot"
  setplot const
  let decided = {$run}.out
  destroy all
  if decided gt half
    let high = centre
  else
    let low = centre
  end
  let step = step + 1
end
let offset = (low + high) / 2
let offset_lsb = offset / lsb
let offset_limit_lsb = limit / lsb
echo "offset_lsb = $&offset_lsb"
echo "offset_limit_lsb = $&offset_limit_lsb"
alterparam window = $&nominal_window
let balanced = abs(offset_lsb) lt 0.99 * offset_limit_lsb

* COUNT
let decisions = cool_decisions
if corner_temperature gt hot_above
  let decisions = hot_decisions
end
if $?noise_decisions
  let decisions = $noise_decisions
end
echo "decisions = $&decisions"
echo "chunk = $&chunk"
echo "stop_count = $&stop_count"

* DECISIONS
* Every decision is read at the end of its window, as CLK starts to fall, and written with the
* transient that took it. A transient that stops short ends the decisions there, so the post script
* finds fewer than asked for and fails.
alterparam white = $&white_amplitude
alterparam flicker = $&flicker_amplitude
shell rm -f decisions.txt
shell touch decisions.txt
let k = 0
let batch = 0
let missed = 0
let stopped_early = 0
if balanced eq 0
  let stopped_early = 1
  let k = decisions
end
while k lt decisions
  let first = batch - chunk * floor(batch / chunk)
  let position = first
  let level = offset + predicted_lsb * lsb * multiples[position]
  alterparam level0 = $&level
  let position = first + 1 - chunk * floor((first + 1) / chunk)
  let level = offset + predicted_lsb * lsb * multiples[position]
  alterparam level1 = $&level
  let position = first + 2 - chunk * floor((first + 2) / chunk)
  let level = offset + predicted_lsb * lsb * multiples[position]
  alterparam level2 = $&level
  let position = first + 3 - chunk * floor((first + 3) / chunk)
  let level = offset + predicted_lsb * lsb * multiples[position]
  alterparam level3 = $&level
  let position = first + 4 - chunk * floor((first + 4) / chunk)
  let level = offset + predicted_lsb * lsb * multiples[position]
  alterparam level4 = $&level
  let position = first + 5 - chunk * floor((first + 5) / chunk)
  let level = offset + predicted_lsb * lsb * multiples[position]
  alterparam level5 = $&level
  reset
  let stop = start + (chunk - 1) * cycle + nominal_window + 0.5e-9
  save v(ready) v(outp)
  tran 0.5n $&stop 0 $&decision_cap
  let last = time[length(time) - 1]
  if last lt stop - 0.25e-9
    echo "noise: decisions $&k on stopped at $&last s of $&stop s"
    break
  end
  let j = 0
  while j lt chunk
    let read = start + nominal_window + j * cycle
    meas tran ready_end find v(ready) at=$&read > /dev/null
    meas tran high_end find v(outp) at=$&read > /dev/null
    let position = first + j - chunk * floor((first + j) / chunk)
    let level_lsb = offset_lsb + predicted_lsb * multiples[position]
    let resolved = ready_end gt half
    let high = high_end gt half
    if resolved
      let missed = 0
    else
      let missed = missed + 1
    end
    echo "$&k $&batch $&level_lsb $&resolved $&high" >> decisions.txt
    let j = j + 1
    let k = k + 1
  end
  setplot const
  destroy all
  let batch = batch + 1
  if missed ge stop_count
    if k lt decisions
      let stopped_early = 1
      break
    end
  end
end
echo "stopped_early = $&stopped_early"
.endc
.end
