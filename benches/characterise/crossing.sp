* Comparator take-over level at the slow-cold crossing, highest 1x common mode
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp -40
.include comparator.spice

* COMPARATOR
* The highest 1x common mode of the default specification, 0.44583 of the supply, with a tenth of
* an LSB across the inputs
Xcomp INP INN CLK HOLD OUTP OUTN READY VDDA 0 DP DN DP XP XN QP QN comparator_probe
Vdd VDDA 0 1.08
Vinp INP 0 0.481523
Vinn INN 0 0.481470

* CLOCK
Vclk CLK 0 pulse(0 1.08 1n 50p 50p 17.9n 40n)
Vhold HOLD 0 0

.control
set num_threads=1
let vdd = 1.08
let edge = 1.025e-9
let half = vdd / 2
tran 10p 18.9n 0 10p

* Take-over is where the mean of QP and QN has fallen 0.1 V below VDDA, as in takeover.sp
let common = (v(qp) + v(qn)) / 2
let pulled = vdd - 0.1
meas tran when_pulled when common=$&pulled fall=1
meas tran dp_pulled find v(dp) at=when_pulled
meas tran dn_pulled find v(dn) at=when_pulled
meas tran when_ready when v(ready)=$&half rise=1
let delay = when_pulled - edge
let resolve = when_ready - edge
let takeover = (dp_pulled + dn_pulled) / 2
echo "crossing_takeover_delay = $&delay"
echo "crossing_resolve = $&resolve"
echo "crossing_takeover_level = $&takeover"
.endc
.end
