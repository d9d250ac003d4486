triangle levels with a low start and a low mid level
* expect: amplitude_vpp 1.0 +-0.005
* expect: mid_error_mv -20 +-0.5
* expect: hold_error_mv 5 +-0.1
* expect: start_error_pct 20 +-0.5
vcm vcm 0 dc 1.5
vtri tri 0 pwl(0 1.505 10u 1.505 10.25u 1.9 11.25u 0.7 12u 1.2
+ 12.5u 1.98 13.5u 0.98 14.5u 1.98 15.5u 0.98 16.5u 1.98 17.5u 0.98 18.5u 1.98 19.5u 0.98
+ 20.5u 1.98 21.5u 0.98 22.5u 1.98 23.5u 0.98 24.5u 1.98 25.5u 0.98 26.5u 1.98 27.5u 0.98 28.5u 1.98)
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
