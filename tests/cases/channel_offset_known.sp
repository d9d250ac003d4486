channel offsets, calibration time and codes from known waveforms
* expect: offset_untrimmed_mv 12 +-0.05
* expect: offset_trimmed_mv 3 +-0.05
* expect: calibration_time_us 57.2 +-0.05
* expect: tri_mid_error_untrimmed_mv -10 +-0.1
* expect: tri_mid_error_trimmed_mv 5 +-0.1
* expect: cm_ring_untrimmed_ma 0 +-0.01
* expect: trim_code_a 69 +-0.1
* expect: trim_code_b 60 +-0.1
* The load sits 12 mV positive in pass 1 and 3 mV negative in pass 2. cal_done
* rises in both passes, and only the second counts.
.subckt probe vdd18
rport vdd18 0 1meg
vbridge bridge_en 0 pwl(0 0 68.57u 0 68.572u 1.8 137.2u 1.8 137.202u 0 206.9u 0 206.902u 1.8)
vtri tri 0 pwl(0 2.49 100u 2.49 100.1u 2.505)
vvcm vcm 0 2.5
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
voutp outp_load 0 pwl(0 2.512 137u 2.512 137.1u 2.497)
voutn outn_load 0 2.5
vdone cal_done 0 pwl(0 0 59u 0 59.002u 1.8 137.2u 1.8 137.202u 0 195.4u 0 195.402u 1.8)
vfault fault 0 0
ip 0 np 0
lcoil_p np 0 22u
in 0 nn 0
lcoil_n nn 0 22u
.control
tran 50n 276u
let period = 2.857143u
let release_untrimmed = 2u
let release_trimmed = 138.2u
.include $ROOT/benches/measure/channel_offset.inc
.endc
.end
