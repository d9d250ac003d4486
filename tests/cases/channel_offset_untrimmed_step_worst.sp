channel offsets when the untrimmed window has the longest edge step
* expect: edge_step_ns 8.192 +-0.5
* expect: edge_step_run_untrimmed_ns 8.192 +-0.5
* expect: edge_step_run_trimmed_ns 1.024 +-0.5
* expect: edge_step_before_trimmed_ns 1.024 +-0.5
* expect: offset_trimmed_mv 3 +-0.05
* The waveforms of channel_offset_known, with 20 ns comparator edges in the untrimmed pass
* and 1 ns edges in the trimmed one, and a 50 ns maximum step: a 20 ns edge is spanned
* by a step of 8.192 ns, so edge_step_ns must take the untrimmed pass's step.
.subckt probe vdd18
rport vdd18 0 1meg
vbridge bridge_en 0 pwl(0 0 68.57u 0 68.572u 1.8 196.3u 1.8 196.302u 0 267.71u 0 267.712u 1.8)
vshort in_short 0 pwl(0 1.8 114.28u 1.8 114.282u 0 196.3u 0 196.302u 1.8 311.43u 1.8 311.432u 0)
vtri tri 0 pwl(0 2.49 100u 2.49 100.1u 2.505)
vvcm vcm 0 2.5
vpwm_a_slow a_slow 0 pulse(0 1.8 0.7u 20n 20n 1.41u 2.857143u)
vpwm_a_fast a_fast 0 pulse(0 1.8 0.7u 1n 1n 1.43u 2.857143u)
bpwm_a pwm_a 0 v = time < 196u ? v(a_slow) : v(a_fast)
vpwm_b_slow b_slow 0 pulse(0 1.8 0.72u 20n 20n 1.39u 2.857143u)
vpwm_b_fast b_fast 0 pulse(0 1.8 0.72u 1n 1n 1.41u 2.857143u)
bpwm_b pwm_b 0 v = time < 196u ? v(b_slow) : v(b_fast)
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
vdone cal_done 0 pwl(0 0 59u 0 59.002u 1.8 196.3u 1.8 196.302u 0 256.34u 0 256.342u 1.8)
vfault fault 0 0
ip 0 np 0
lcoil_p np 0 22u
in 0 nn 0
lcoil_n nn 0 22u
.control
tran 1n 392u 0 50n
let period = 2.857143u
let with_untrimmed = 1
let release_untrimmed = 2u
let release_trimmed = 199.143u
.include $ROOT/benches/measure/channel_offset.inc
.endc
.end
