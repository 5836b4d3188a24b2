* Delay element of the SAR logic: rising delay at two gate capacitors
.include corner.spice

* ELEMENTS
* As the netlist draws them at the gated logic's widths: a 1.2 um reset PMOS, a starving NMOS of
* 0.3 by 4 um and an NMOS gate capacitor 3 um long, 2 um wide in the first element and 8 um in the
* second, each ramp squared by three inverters of 0.3 and 0.6 um.
.subckt element a y vdd vss cap_w=2
XMreset ramp a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMstarve ramp a vss vss sg13_lv_nmos w=0.3u l=4u
XMcap vss ramp vss vss sg13_lv_nmos w={cap_w * 1u} l=3u
XMn1 edge1 ramp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp1 edge1 ramp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn2 edge2 edge1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp2 edge2 edge1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMn3 y edge2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp3 y edge2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends element

Xsmall a y_small vdd 0 element cap_w=2
Xlarge a y_large vdd 0 element cap_w=8
Vdd vdd 0 {supply}
Va a 0 pwl(0 0 1n 0 1.1n {supply})

.control
set num_threads=1
tran 10p 80n
let half = v(vdd)[0] / 2
meas tran start when v(a)=half rise=1
meas tran small_end when v(y_small)=half rise=1
meas tran large_end when v(y_large)=half rise=1
let small = small_end - start
let large = large_end - start
echo "delay_small_cap = $&small"
echo "delay_large_cap = $&large"
.endc
.end
