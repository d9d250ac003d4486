level shifter delay and power-up state

* SUPPLIES
* VDD5 ramps from 0 V in 1 us, the fastest ramp the shifter must ride out
* without VDD18, and VDD18 rises only after VDD5 has sat at its level for 2 us.
vdd5 vdd5 0 pwl(0 0 1u {vdd})
vdd18 vdd18 0 pwl(0 0 3u 0 3.1u {vdd_logic})
vss vss 0 0

* 1.8 V SOURCE, 1 KOHM
* The input runs from the start, as the clock does in the channel, so the
* default must also hold n2 low while M3 turns M6 fully on.
vin src 0 pulse(0 {vdd_logic} 10n 2n 2n 98n 200n)
rsrc src in 1k
x1 vdd5 vdd18 vss in out outb level_shifter

* NEXT STAGE, A DRIVER INPUT INVERTER
xmp y out vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn y out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(in) v(out) v(outb) v(vdd18) v(vdd5) i(vdd5)
.control
tran 0.05n 4.3u
let half18 = 0.5 * vecmax(v(vdd18))
let half5 = 0.5 * vecmax(v(vdd5))

* WITHOUT VDD18
meas tran out_ramp_max_v max v(out) from=0 to=3u
meas tran out_without_vdd18_v avg v(out) from=2u to=3u

* DELAY AND IDLE CURRENT
* Idle is read 50 ns after a falling edge, so no switching charge is counted.
meas tran t_rise trig v(in) val=$&half18 rise=1 td=4u targ v(out) val=$&half5 rise=1 td=4u
meas tran t_fall trig v(in) val=$&half18 fall=1 td=4u targ v(out) val=$&half5 fall=1 td=4u
meas tran i_idle avg i(vdd5) from=4.16u to=4.205u
let delay_rise_ns = t_rise * 1e9
let delay_fall_ns = t_fall * 1e9
let idle_ua = -i_idle * 1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "idle_ua = $&idle_ua"
.endc
.end
