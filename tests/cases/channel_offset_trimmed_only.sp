channel offsets, calibration time and codes from known waveforms, trimmed pass only
* expect: offset_trimmed_mv 3 +-0.05
* expect: offset_trimmed_signed_mv -3 +-0.05
* expect: before_release_trimmed_mv -1 +-0.05
* expect: edge_step_ns 0.4 +-0.1
* expect: edge_step_run_trimmed_ns 0.4 +-0.1
* expect: edge_step_before_trimmed_ns 0.4 +-0.1
* expect: calibration_time_us 57 +-0.05
* expect: tri_mid_error_trimmed_mv -4 +-0.1
* expect: cm_ring_trimmed_ma 0 +-0.01
* expect: trim_code_a 69 +-0.1
* expect: trim_code_b 60 +-0.1
* One pass, released at 2 us with cal_en high. The load sits 20 mV positive
* before 100 us, -1 mV in the 4 periods before the short opens, -50 mV in the
* 8 periods after it and -3 mV in the window.
.subckt probe vdd18
rport vdd18 0 1meg
vbridge bridge_en 0 pwl(0 0 68.57u 0 68.572u 1.8)
vshort in_short 0 pwl(0 1.8 114.28u 1.8 114.282u 0)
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
