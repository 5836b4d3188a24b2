* Element driver: on-resistance per um of width at slow_hot
.lib cornerMOSlv.lib mos_ss
.temp 125

* DEVICES
* 1 um wide at the kit's shortest channel, gate fully on from 1.08 V, 50 mV across the channel.
XMN dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMP dp gp sp sp sg13_lv_pmos w=1u l=0.13u ng=1
Vdn dn 0 0.05
Vgn gn 0 1.08
Vsp sp 0 1.08
Vdp dp 0 1.03
Vgp gp 0 0

.control
set num_threads=1
op
let nmos = 0.05 / -i(Vdn)
let pmos = 0.05 / i(Vdp)
echo "driver_n_ohm_um = $&nmos"
echo "driver_p_ohm_um = $&pmos"
.endc
.end
