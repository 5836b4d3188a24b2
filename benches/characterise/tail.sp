* Tail and input pair: tail current per um of tail width against the input common mode
.include corner.spice

* TAIL AND PAIR
* Drawn near the default sizing, the tail 17.3 um wide and 0.5 um long with its gate at VSS, and
* each half of the pair 160 um wide in 54 fingers. Both drains sit at 0.2 V, about halfway to
* take-over, and both gates at the common mode.
XMtail tail 0 vdda vdda sg13_lv_pmos w=17.3u l=0.5u ng=2
XMpair_p drain cm tail vdda sg13_lv_pmos w=160u l=0.13u ng=54
XMpair_n drain cm tail vdda sg13_lv_pmos w=160u l=0.13u ng=54
Vdd vdda 0 {supply}
Vcm cm 0 0
Vdrain drain 0 0.2

.control
set num_threads=1
let width = 17.3
dc Vcm 0 0.65 0.025
let density = -i(Vdd) / width
let common = v(cm)
let index = 0
while index < length(density)
  let value = common[index]
  echo "tail_common_mode_$&index = $&value"
  let value = density[index]
  echo "tail_current_density_$&index = $&value"
  let index = index + 1
end
.endc
.end
