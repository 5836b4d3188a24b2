* DAC weights of the extracted cdac, one element switched at a time and read on both top plates

* SETTING
* 4x, both attenuators on, the converter's setting for the carry and noise rows. The top plates
* hold the sampled common mode through 1 Tohm each, which droops less than 10 nV over the run.
.param vcm=0.3
vdd vdda 0 {vdd}
vsel sens 0 {vdd}
vcm cm 0 {vcm}
rtopp topp cm 1e12
rtopn topn cm 1e12

* SLOTS
* Element k of the list below rises at start + k slot and falls back half a slot later. Each half
* is 25 driver time constants of the sizing at slow_hot (0.525 ns), so a step settles far below
* the 1e-6 of a weight that the post script needs.
.param start=10n
.param slot=26n
.param edge=100p
.csparam start={start}
.csparam slot={slot}

* INPUTS
* An input is the complement of its element's bottom plate, so an element is switched to VDDA by
* taking its input low. Every other element holds its bottom plate at VSS.
.param level={vdd}
vt1_p t1_p 0 pwl(0 {level} {start+0*slot} {level} {start+0*slot+edge} 0 {start+0*slot+slot/2} 0 {start+0*slot+slot/2+edge} {level})
vt2_p t2_p 0 pwl(0 {level} {start+1*slot} {level} {start+1*slot+edge} 0 {start+1*slot+slot/2} 0 {start+1*slot+slot/2+edge} {level})
vt3_p t3_p 0 pwl(0 {level} {start+2*slot} {level} {start+2*slot+edge} 0 {start+2*slot+slot/2} 0 {start+2*slot+slot/2+edge} {level})
vt4_p t4_p 0 pwl(0 {level} {start+3*slot} {level} {start+3*slot+edge} 0 {start+3*slot+slot/2} 0 {start+3*slot+slot/2+edge} {level})
vt5_p t5_p 0 pwl(0 {level} {start+4*slot} {level} {start+4*slot+edge} 0 {start+4*slot+slot/2} 0 {start+4*slot+slot/2+edge} {level})
vt6_p t6_p 0 pwl(0 {level} {start+5*slot} {level} {start+5*slot+edge} 0 {start+5*slot+slot/2} 0 {start+5*slot+slot/2+edge} {level})
vt7_p t7_p 0 pwl(0 {level} {start+6*slot} {level} {start+6*slot+edge} 0 {start+6*slot+slot/2} 0 {start+6*slot+slot/2+edge} {level})
vb6_p b6_p 0 pwl(0 {level} {start+7*slot} {level} {start+7*slot+edge} 0 {start+7*slot+slot/2} 0 {start+7*slot+slot/2+edge} {level})
vb5_p b5_p 0 pwl(0 {level} {start+8*slot} {level} {start+8*slot+edge} 0 {start+8*slot+slot/2} 0 {start+8*slot+slot/2+edge} {level})
vb4_p b4_p 0 pwl(0 {level} {start+9*slot} {level} {start+9*slot+edge} 0 {start+9*slot+slot/2} 0 {start+9*slot+slot/2+edge} {level})
vb3_p b3_p 0 pwl(0 {level} {start+10*slot} {level} {start+10*slot+edge} 0 {start+10*slot+slot/2} 0 {start+10*slot+slot/2+edge} {level})
vb2_p b2_p 0 pwl(0 {level} {start+11*slot} {level} {start+11*slot+edge} 0 {start+11*slot+slot/2} 0 {start+11*slot+slot/2+edge} {level})
vb1_p b1_p 0 pwl(0 {level} {start+12*slot} {level} {start+12*slot+edge} 0 {start+12*slot+slot/2} 0 {start+12*slot+slot/2+edge} {level})
vb0_p b0_p 0 pwl(0 {level} {start+13*slot} {level} {start+13*slot+edge} 0 {start+13*slot+slot/2} 0 {start+13*slot+slot/2+edge} {level})
vt1_n t1_n 0 pwl(0 {level} {start+14*slot} {level} {start+14*slot+edge} 0 {start+14*slot+slot/2} 0 {start+14*slot+slot/2+edge} {level})
vt2_n t2_n 0 pwl(0 {level} {start+15*slot} {level} {start+15*slot+edge} 0 {start+15*slot+slot/2} 0 {start+15*slot+slot/2+edge} {level})
vt3_n t3_n 0 pwl(0 {level} {start+16*slot} {level} {start+16*slot+edge} 0 {start+16*slot+slot/2} 0 {start+16*slot+slot/2+edge} {level})
vt4_n t4_n 0 pwl(0 {level} {start+17*slot} {level} {start+17*slot+edge} 0 {start+17*slot+slot/2} 0 {start+17*slot+slot/2+edge} {level})
vt5_n t5_n 0 pwl(0 {level} {start+18*slot} {level} {start+18*slot+edge} 0 {start+18*slot+slot/2} 0 {start+18*slot+slot/2+edge} {level})
vt6_n t6_n 0 pwl(0 {level} {start+19*slot} {level} {start+19*slot+edge} 0 {start+19*slot+slot/2} 0 {start+19*slot+slot/2+edge} {level})
vt7_n t7_n 0 pwl(0 {level} {start+20*slot} {level} {start+20*slot+edge} 0 {start+20*slot+slot/2} 0 {start+20*slot+slot/2+edge} {level})
vb6_n b6_n 0 pwl(0 {level} {start+21*slot} {level} {start+21*slot+edge} 0 {start+21*slot+slot/2} 0 {start+21*slot+slot/2+edge} {level})
vb5_n b5_n 0 pwl(0 {level} {start+22*slot} {level} {start+22*slot+edge} 0 {start+22*slot+slot/2} 0 {start+22*slot+slot/2+edge} {level})
vb4_n b4_n 0 pwl(0 {level} {start+23*slot} {level} {start+23*slot+edge} 0 {start+23*slot+slot/2} 0 {start+23*slot+slot/2+edge} {level})
vb3_n b3_n 0 pwl(0 {level} {start+24*slot} {level} {start+24*slot+edge} 0 {start+24*slot+slot/2} 0 {start+24*slot+slot/2+edge} {level})
vb2_n b2_n 0 pwl(0 {level} {start+25*slot} {level} {start+25*slot+edge} 0 {start+25*slot+slot/2} 0 {start+25*slot+slot/2+edge} {level})
vb1_n b1_n 0 pwl(0 {level} {start+26*slot} {level} {start+26*slot+edge} 0 {start+26*slot+slot/2} 0 {start+26*slot+slot/2+edge} {level})
vb0_n b0_n 0 pwl(0 {level} {start+27*slot} {level} {start+27*slot+edge} 0 {start+27*slot+slot/2} 0 {start+27*slot+slot/2+edge} {level})

xcdac topp topn t1_p t2_p t3_p t4_p t5_p t6_p t7_p b6_p b5_p b4_p b3_p b2_p b1_p b0_p
+ t1_n t2_n t3_n t4_n t5_n t6_n t7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n sens sens vdda 0 cdac

* ACCURACY
* A weight is read to 1e-6 of itself, so Newton must close on the top plates far below the
* default tolerances.
.options reltol=1e-5 vntol=1e-9

.control
set noaskquit

let stop = start + 28 * slot
tran 100p $&stop 0 200p
let difference = v(topp) - v(topn)
let k = 0
foreach element t1_p t2_p t3_p t4_p t5_p t6_p t7_p b6_p b5_p b4_p b3_p b2_p b1_p b0_p t1_n t2_n t3_n t4_n t5_n t6_n t7_n b6_n b5_n b4_n b3_n b2_n b1_n b0_n
  let before_at = start + k * slot - 1n
  let up_at = start + k * slot + slot / 2 - 1n
  let after_at = start + (k + 1) * slot - 1n
  meas tran before find difference at=$&before_at > /dev/null
  meas tran up find difference at=$&up_at > /dev/null
  meas tran after find difference at=$&after_at > /dev/null
  let step = (up - before) * 1e6
  let back = (up - after) * 1e6
  echo "step_$element = $&step"
  echo "back_$element = $&back"
  let k = k + 1
end
.endc
.end
