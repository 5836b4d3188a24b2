* DAC settling of a half-scale step at 4x on the extracted cdac

* SUPPLY AND SELECTS
* Both attenuators are on (4x). Each top plate sees 1 Tohm to VSS so that it has a DC path.
vdd vdda 0 {vdd}
vsel0 sens0 0 {vdd}
vsel1 sens1 0 {vdd}
rtopp topp 0 1e12
rtopn topn 0 1e12

* INPUTS
* An input is the complement of its element's bottom plate. At 2 ns T1 to T4 of the P side fall,
* which takes the P side from code 0 to 512; every other input stays high and the N side holds
* code 0.
.param edge=2n
vstep step 0 pulse({vdd} 0 {edge} 100p 100p 1 2)
vhigh high 0 {vdd}
xcdac topp topn step step step step high high high high high high high high high high
+ high high high high high high high high high high high high high high sens0 sens1 vdda 0 cdac

.csparam supply={vdd}
.tran 10p 40n
.control
run
meas tran start find v(topp) at=1.9n
meas tran final find v(topp) at=40n
let quarter = 0.25 * 2 * supply / 4096
let error = abs(v(topp) - final)
meas tran settled when error = quarter fall=last
let settle = (settled - 2.05e-9) * 1e9
let steplsb = (final - start) / (2 * supply / 4096)
echo "step_lsb = $&steplsb"
echo "settle_ns = $&settle"
.endc
.end
