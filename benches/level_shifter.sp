level shifter delay and power-up state

* SUPPLIES
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 pwl(0 0 2u 0 2.1u {vdd_logic})
vss vss 0 0

* 1.8 V SOURCE, 1 KOHM
vin src 0 pulse(0 {vdd_logic} 3u 2n 2n 98n 200n)
rsrc src in 1k
x1 vdd5 vdd18 vss in out outb level_shifter

* NEXT STAGE, A DRIVER INPUT INVERTER
xmp y out vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn y out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(in) v(out) v(outb) v(vdd18) v(vdd5) i(vdd5)
.control
tran 0.05n 3.5u
let half18 = 0.5 * vecmax(v(vdd18))
let half5 = 0.5 * vecmax(v(vdd5))
meas tran out_without_vdd18_v avg v(out) from=1u to=2u
meas tran t_rise trig v(in) val=$&half18 rise=2 targ v(out) val=$&half5 rise=2
meas tran t_fall trig v(in) val=$&half18 fall=2 targ v(out) val=$&half5 fall=2
meas tran i_idle avg i(vdd5) from=3.3u to=3.39u
let delay_rise_ns = t_rise * 1e9
let delay_fall_ns = t_fall * 1e9
let idle_ua = -i_idle * 1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "idle_ua = $&idle_ua"
.endc
.end
