* Comparator noise at the lowest 4x common mode: .noise density, then a trnoise S-curve

* OPERATING POINT
* The common mode is the sizing's lowest at 4x, a share of the supply by eq. 4.5 with Cs = 1.5 pF,
* Cr = 2.5 pF, Cp1 = 2.5 pF and the sizing's Ccore. tests/test_noise.py holds it to the sizing.
.param share=0.11658
.param vcm={share * vdd}
.param lsb={2 * vdd / 4096}

* TIMING
* The window is the comparator window a bit of the sizing report, at every corner. Each decision
* evaluates for the window and resets for 6 ns. The decisions run in transients of 210 each, ten
* times the 21 levels, so that each spans about 5 us, a CDS measurement or two. A transient's 1/f
* noise starts afresh and holds nothing below about 200 kHz, the band that CDS takes out.
.param window=18n
.param reset=6n
.param period={window + reset}
.param start=6.125n
.param decisions=1000
.param chunk=210
.csparam decisions={decisions}
.csparam chunk={chunk}
.csparam window={window}
.csparam period={period}
.csparam start={start}
.csparam lsb={lsb}
.csparam supply={vdd}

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
* The decisions lie near balance, where a step of several regeneration time constants can flip
* one. Uncapped, ngspice stopped this bench with a timestep too small on DP at slow_hot once the
* tail was sized for the slow-cold crossing. At slow_hot the offset bench decides alike at caps of
* 100, 50 and 25 ps, with resolve times within 1 % of the next halving (doc/comparator.md). The
* 25 ps of the offset bench would take this bench four times as long, past what CI can spend.
.param decision_cap=100p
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
let level_spacing = 0.1 * lsb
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
* Bisection on noiseless single decisions over +-20 mV, with CLK high for three windows so that a
* slow comparator still decides; one that has not resolved by then counts as low. The post script
* refuses an offset at either end of the search.
let long_window = 3 * nominal_window
alterparam window = $&long_window
let limit = 20e-3
let low = -limit
let high = limit
let step = 0
let read = start + long_window
let stop = read + 0.5e-9
while step < 18
  let centre = (low + high) / 2
  alterparam centre = $&centre
  reset
  tran 0.125n $&stop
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

* RESOLVE TIME AND ENERGY
* Noiseless decisions 0.1 LSB either side of the offset, again with CLK high for three windows. The
* slower one is printed, and the larger VDDA energy from the CLK edge to the end of the reset that
* follows.
let slowest = 0
let largest = 0
let charge_from = start - 0.125e-9
let charge_to = start + long_window + cycle - nominal_window
let stop = charge_to + 0.5e-9
foreach sign -1 1
  let centre = offset + $sign * 0.1 * lsb
  alterparam centre = $&centre
  reset
  tran 0.125n $&stop
  meas tran resolve trig v(clk) val=$&half rise=1 targ v(ready) val=$&half rise=1 > /dev/null
  meas tran charge integ i(vdd) from=$&charge_from to=$&charge_to > /dev/null
  set run = "$curplot"
  setplot const
  let resolve = {$run}.resolve
  let energy = -{$run}.charge * supply
  if resolve gt slowest
    let slowest = resolve
  end
  if energy gt largest
    let largest = energy
  end
  destroy all
end
let resolve_ns = slowest * 1e9
let energy_pj = largest * 1e12
echo "resolve_ns = $&resolve_ns"
echo "energy_pj = $&energy_pj"
alterparam window = $&nominal_window

* DECISIONS
* Every decision is read at the end of its window, as CLK starts to fall. A transient that stops
* short ends the decisions there, so the post script finds fewer than asked for and fails.
alterparam centre = $&offset
alterparam spacing = $&level_spacing
alterparam white = $&white_amplitude
alterparam flicker = $&flicker_amplitude
reset
shell rm -f decisions.txt
let k = 0
let complete = 1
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
    let complete = 0
    break
  end
  let j = 0
  while j lt count
    let read = start + nominal_window + j * cycle
    meas tran ready_end find v(ready) at=$&read > /dev/null
    meas tran high_end find v(outp) at=$&read > /dev/null
    let level_lsb = offset_lsb + 0.1 * (j - levels * floor(j / levels) - middle)
    let resolved = ready_end gt half
    let high = high_end gt half
    echo "$&k $&level_lsb $&resolved $&high" >> decisions.txt
    let j = j + 1
    let k = k + 1
  end
  setplot const
  destroy all
end
echo "decisions = $&decisions"
.endc
.end
