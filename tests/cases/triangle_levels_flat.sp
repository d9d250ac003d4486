triangle levels with the triangle stuck at a rail
* expect: fail
vcm vcm 0 dc 2.5
vtri tri 0 pwl(0 2.5 10u 2.5 11u 5.0)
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
