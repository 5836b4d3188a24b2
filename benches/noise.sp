* Comparator noise at the lowest 4x common mode: .noise density, then a trnoise S-curve

* OPERATING POINT
* The common mode is the sizing's lowest at 4x, a share of the supply by eq. 4.5 with Cs = 1.5 pF,
* Cr = 2.5 pF, Cp1 = 2.5 pF and the sizing's Ccore. tests/test_noise.py holds it to the sizing.
.param share=0.11658
.param vcm={share * vdd}
.param lsb={2 * vdd / 4096}

* TIMING
* The window is the comparator window a bit of the sizing report, at every corner. Each decision
* evaluates for the window and resets for 6 ns. The decisions run in transients of 63 each, three
* passes over the 21 levels, so that each spans 1.5 us, half of the 3 us that the plan's budget
* gives a CDS measurement. A transient's 1/f noise starts afresh and holds nothing below about
* 660 kHz. Each transient is one batch of the post script's batch-means error.
.param window=18n
.param reset=6n
.param period={window + reset}
.param start=6.125n
.param chunk=63
.csparam chunk={chunk}
.csparam window={window}
.csparam period={period}
.csparam start={start}
.csparam lsb={lsb}
.csparam supply={vdd}

* DECISIONS
* CI runs the short form, which puts the decisions where the margin is least: 378 at a corner
* above 100 C, where the noise is sized, and 126 at the others. On the levels below these give
* about the error of 1000 and 300 decisions on levels 0.1 LSB apart, and at the 24 ps step cap CI
* can spend little more (doc/ci.md). The deck reads its temperature from a behavioural source at
* the operating point. make noise runs the full form, with the count set by noise_decisions in
* .spiceinit at every corner.
.param hot_decisions=378
.param cool_decisions=126
.param hot_above=100
.csparam hot_decisions={hot_decisions}
.csparam cool_decisions={cool_decisions}
.csparam hot_above={hot_above}
btemperature temperature 0 v=temper

* LEVELS
* 21 levels 0.04 LSB apart about the offset. From 0.13 to 0.25 LSB, the sigmas of slow_hot where
* the margin is least, the probit fit's error of sigma is within 8 % of the best equal spacing's,
* and 18 % over at the row's 0.3 LSB. At 0.07 LSB, fast_cold's, it is 44 % over
* (tests/test_noise.py). The 0.8 LSB span, the figure of a curve with no transition, is past the
* row.
.param spacing_lsb=0.04
.csparam spacing_lsb={spacing_lsb}

* EARLY STOP
* A run ends after the transient in which 42 decisions in a row, two passes over the levels, have
* missed the window, and so after 63 decisions for a comparator that never resolves. The post
* script then gives the span of the levels as sigma.
.param stop_count=42
.csparam stop_count={stop_count}

* TRNOISE
* One sample every 0.5 ns, linear in between. The clock and level edges sit off that grid, since
* ngspice stops with a timestep too small where a noise sample and a source edge fall together.
* The level pattern therefore repeats from its first edge, 1.0625 ns, and not from 0, where the
* repeat of 21 periods would fall on the grid at 504 ns.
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
* Set by the control section: the centre and spacing of the 21 levels, the clock level before the
* first edge, and the forcing resistors that hold the integration operating point for .noise.
.param centre=0
.param spacing=0
.param idle=0
.param force=1e15

* SUPPLY AND CLOCK
vdd vdda 0 {vdd}
vhold hold 0 0
vclk clk 0 pulse({idle} {vdd} {start} 100p 100p {window - 100p} {period})

* INPUTS
* Decision k sees level k mod 21, set during its reset. The two noise sources are independent.
vcm cm 0 {vcm}
vnoise_p noise_p cm trnoise({white} {noise_step} 1 {flicker})
vnoise_n noise_n cm trnoise({white} {noise_step} 1 {flicker})
elevel_p inp noise_p level 0 0.5
elevel_n inn noise_n level 0 -0.5
vlevel level 0 dc 0 ac 1 pwl(0 {centre+10*spacing} 1.0625n {centre+10*spacing}
+ 1.1625n {centre-10*spacing} {1*period+1.0625n} {centre-10*spacing}
+ {1*period+1.1625n} {centre-9*spacing} {2*period+1.0625n} {centre-9*spacing}
+ {2*period+1.1625n} {centre-8*spacing} {3*period+1.0625n} {centre-8*spacing}
+ {3*period+1.1625n} {centre-7*spacing} {4*period+1.0625n} {centre-7*spacing}
+ {4*period+1.1625n} {centre-6*spacing} {5*period+1.0625n} {centre-6*spacing}
+ {5*period+1.1625n} {centre-5*spacing} {6*period+1.0625n} {centre-5*spacing}
+ {6*period+1.1625n} {centre-4*spacing} {7*period+1.0625n} {centre-4*spacing}
+ {7*period+1.1625n} {centre-3*spacing} {8*period+1.0625n} {centre-3*spacing}
+ {8*period+1.1625n} {centre-2*spacing} {9*period+1.0625n} {centre-2*spacing}
+ {9*period+1.1625n} {centre-1*spacing} {10*period+1.0625n} {centre-1*spacing}
+ {10*period+1.1625n} {centre} {11*period+1.0625n} {centre}
+ {11*period+1.1625n} {centre+1*spacing} {12*period+1.0625n} {centre+1*spacing}
+ {12*period+1.1625n} {centre+2*spacing} {13*period+1.0625n} {centre+2*spacing}
+ {13*period+1.1625n} {centre+3*spacing} {14*period+1.0625n} {centre+3*spacing}
+ {14*period+1.1625n} {centre+4*spacing} {15*period+1.0625n} {centre+4*spacing}
+ {15*period+1.1625n} {centre+5*spacing} {16*period+1.0625n} {centre+5*spacing}
+ {16*period+1.1625n} {centre+6*spacing} {17*period+1.0625n} {centre+6*spacing}
+ {17*period+1.1625n} {centre+7*spacing} {18*period+1.0625n} {centre+7*spacing}
+ {18*period+1.1625n} {centre+8*spacing} {19*period+1.0625n} {centre+8*spacing}
+ {19*period+1.1625n} {centre+9*spacing} {20*period+1.0625n} {centre+9*spacing}
+ {20*period+1.1625n} {centre+10*spacing} {21*period+1.0625n} {centre+10*spacing}) r=1.0625n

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
let levels = 21
let middle = 10
let nominal_window = window
let cycle = period
let half = supply / 2
let level_spacing = spacing_lsb * lsb
let f_low = 1e5
let f_high = 1e8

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
destroy all
alterparam idle = 0
alterparam force = 1e15

* OFFSET
* Bisection on noiseless single decisions over +-20 mV in 12 steps, under 0.02 LSB wide at the end,
* half the level spacing, with CLK high for two windows so that a slow comparator still decides. One
* that has not resolved by then counts as low. The post script refuses an offset at either end of
* the search.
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
  alterparam centre = $&centre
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
alterparam centre = $&offset
alterparam spacing = $&level_spacing
alterparam white = $&white_amplitude
alterparam flicker = $&flicker_amplitude
reset
shell rm -f decisions.txt
let k = 0
let batch = 0
let missed = 0
let stopped_early = 0
while k lt decisions
  let count = decisions - k
  if count gt chunk
    let count = chunk
  end
  let stop = start + (count - 1) * cycle + nominal_window + 0.5e-9
  save v(ready) v(outp)
  tran 0.5n $&stop 0 $&decision_cap
  let last = time[length(time) - 1]
  if last lt stop - 0.25e-9
    echo "noise: decisions $&k on stopped at $&last s of $&stop s"
    break
  end
  let j = 0
  while j lt count
    let read = start + nominal_window + j * cycle
    meas tran ready_end find v(ready) at=$&read > /dev/null
    meas tran high_end find v(outp) at=$&read > /dev/null
    let level_lsb = offset_lsb + spacing_lsb * (j - levels * floor(j / levels) - middle)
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
