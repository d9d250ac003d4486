triangle levels of a known triangle
* expect: amplitude_vpp 2.0 +-0.01
* expect: mid_error_mv 10 +-0.5
* expect: hold_error_mv -3 +-0.1
* expect: start_error_pct 15 +-0.5
.param period = 2u
.param release = 10u
vcm vcm 0 dc 2.5
* held 3 mV low, first period 0.3 V high, then centred 10 mV high
vtri tri 0 pwl(0 2.497 10u 2.497 10.5u 3.8 11.5u 1.8 12u 2.8
+ 12.5u 3.51 13.5u 1.51 14.5u 3.51 15.5u 1.51 16.5u 3.51 17.5u 1.51 18.5u 3.51 19.5u 1.51
+ 20.5u 3.51 21.5u 1.51 22.5u 3.51 23.5u 1.51 24.5u 3.51 25.5u 1.51 26.5u 3.51 27.5u 1.51 28.5u 3.51)
rload tri 0 1meg
.control
tran 10n 30u
let tri_wave = v(tri)
let vcm_wave = v(vcm)
let level_period = 2u
let level_release = 10u
let level_settled = 14.5u
.include $ROOT/benches/measure/triangle_levels.inc
.endc
.end
