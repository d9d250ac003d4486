channel offsets, trimmed pass only, when the input short never opens
* expect: fail
* One pass, released at 2 us with cal_en high. The input short stays closed.
.subckt probe vdd18
rport vdd18 0 1meg
vbridge bridge_en 0 pwl(0 0 68.57u 0 68.572u 1.8)
vshort in_short 0 1.8
vtri tri 0 2.496
vvcm vcm 0 2.5
vpwm_a pwm_a 0 pulse(0 1.8 0.7u 1n 1n 1.43u 2.857143u)
vpwm_b pwm_b 0 pulse(0 1.8 0.72u 1n 1n 1.41u 2.857143u)
vta6 ta6 0 1.8
vta5 ta5 0 0
vta4 ta4 0 0
vta3 ta3 0 0
vta2 ta2 0 1.8
vta1 ta1 0 0
vta0 ta0 0 1.8
vtb6 tb6 0 0
vtb5 tb5 0 1.8
vtb4 tb4 0 1.8
vtb3 tb3 0 1.8
vtb2 tb2 0 1.8
vtb1 tb1 0 0
vtb0 tb0 0 0
.ends
xdut vdd18 probe
vdd18 vdd18 0 1.8
voutp outp_load 0 pwl(0 2.520 100u 2.520 100.01u 2.499 114.3u 2.499 114.31u 2.450 137.0u 2.450 137.01u 2.497)
voutn outn_load 0 2.5
vdone cal_done 0 pwl(0 0 59u 0 59.002u 1.8)
vfault fault 0 0
ip 0 np 0
lcoil_p np 0 22u
in 0 nn 0
lcoil_n nn 0 22u
.control
tran 1n 194.86u 0 1n
let period = 2.857143u
let with_untrimmed = 0
let release_trimmed = 2u
.include $ROOT/benches/measure/channel_offset.inc
.endc
.end
