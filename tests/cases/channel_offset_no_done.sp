channel offsets when cal_done never rises after the second reset
* expect: fail
* The load sits 20 mV positive before the first release, 50 mV in the 8 periods
* after it and 12 mV in Run; -1, -50 and -3 mV in pass 2. cal_done rises in
* both passes, and only the second counts.
.subckt probe vdd18
rport vdd18 0 1meg
vbridge bridge_en 0 pwl(0 0 68.57u 0 68.572u 1.8 196.3u 1.8 196.302u 0 267.71u 0 267.712u 1.8)
vshort in_short 0 pwl(0 1.8 114.28u 1.8 114.282u 0 196.3u 0 196.302u 1.8 311.43u 1.8 311.432u 0)
vtri tri 0 pwl(0 2.49 100u 2.49 100.1u 2.505)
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
voutp outp_load 0 pwl(0 2.520 114.3u 2.520 114.31u 2.550 137.0u 2.550 137.01u 2.512 196u 2.512 196.01u 2.499 311.45u 2.499 311.46u 2.450 334.2u 2.450 334.21u 2.497)
voutn outn_load 0 2.5
vdone cal_done 0 pwl(0 0 59u 0 59.002u 1.8 196.3u 1.8 196.302u 0)
vfault fault 0 0
ip 0 np 0
lcoil_p np 0 22u
in 0 nn 0
lcoil_n nn 0 22u
.control
tran 1n 392u 0 1n
let period = 2.857143u
let with_untrimmed = 1
let release_untrimmed = 2u
let release_trimmed = 199.143u
.include $ROOT/benches/measure/channel_offset.inc
.endc
.end
