* Step cap of the noise bench by halving, on noiseless decisions near balance

* OPERATING POINT
* As in the noise bench, the lowest 4x common mode with the inputs on ideal sources.
.param share=0.11658
.param vcm={share * vdd}
.param lsb={2 * vdd / 4096}
.csparam lsb={lsb}
.csparam supply={vdd}

* TIMING
* One decision a transient, with the noise bench's clock. The decision is read at the end of the
* window, and one that has not resolved by then reads low.
.param window=18n
.param reset=6n
.param period={window + reset}
.param start=6.125n
.csparam window={window}
.csparam start={start}

* TRNOISE
* The sources keep the noise bench's grid of 0.5 ns, and so its breakpoints, at 1 nV, four orders
* below the smallest level of 0.01 LSB.
.param noise_step=0.5n
.param white=1n

* SEARCHES
.param centre=0
.param cap=12p

vdd vdda 0 {vdd}
vhold hold 0 0
vclk clk 0 pulse(0 {vdd} {start} 100p 100p {window - 100p} {period})
vcm cm 0 {vcm}
vnoise_p noise_p cm trnoise({white} {noise_step} 0 0)
vnoise_n noise_n cm trnoise({white} {noise_step} 0 0)
elevel_p inp noise_p level 0 0.5
elevel_n inn noise_n level 0 -0.5
vlevel level 0 {centre}

xcomparator inp inn clk hold outp outn ready vdda 0 comparator

.control
set noaskquit
let half = supply / 2
let read = start + window
let stop = read + 0.5e-9

* OFFSET
* Bisection at the finest cap, 18 decisions over +-20 mV
alterparam cap = 6e-12
let low = -20e-3
let high = 20e-3
let step = 0
while step lt 18
  let centre = (low + high) / 2
  alterparam centre = $&centre
  reset
  tran 0.125n $&stop 0 6p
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
echo "offset_lsb = $&offset_lsb"

* HALVING
* Four decisions at each cap, 0.1 and 0.01 LSB either side of the offset
compose caps values 100e-12 50e-12 25e-12 24e-12 12e-12 6e-12
compose names values 100 50 25 24 12 6
let steps = vector(4)
let steps[0] = -0.1
let steps[1] = -0.01
let steps[2] = 0.01
let steps[3] = 0.1
let index = 0
while index lt 6
  let cap = caps[index]
  let name = names[index]
  let position = 0
  while position lt 4
    let centre = offset + steps[position] * lsb
    alterparam centre = $&centre
    reset
    tran 0.125n $&stop 0 $&cap
    meas tran out find v(outp) at=$&read > /dev/null
    meas tran ready_end find v(ready) at=$&read > /dev/null
    set run = "$curplot"
    setplot const
    let high = {$run}.out gt half
    let ready_end = {$run}.ready_end
    let resolve = 0
    if ready_end gt half
      setplot $run
      meas tran resolve trig v(clk) val=$&half rise=1 targ v(ready) val=$&half rise=1 > /dev/null
      setplot const
      let resolve = {$run}.resolve * 1e9
    end
    let level = steps[position]
    echo "decision: cap $&name ps, level $&level LSB, high $&high, resolve $&resolve ns"
    destroy all
    let position = position + 1
  end
  let index = index + 1
end
.endc
.end
