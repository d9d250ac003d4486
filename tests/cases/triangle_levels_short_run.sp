triangle levels with a run that ends inside the steady window
* expect: fail
vcm vcm 0 dc 2.5
vtri tri 0 pwl(0 2.5 10u 2.5 10.5u 3.5 11.5u 1.5 12.5u 3.5 13.5u 1.5 14.5u 3.5 15.5u 1.5)
rload tri 0 1meg
.control
tran 10n 16u
let tri_wave = v(tri)
let vcm_wave = v(vcm)
let level_period = 2u
let level_release = 10u
let level_settled = 14.5u
.include $ROOT/benches/measure/triangle_levels.inc
.endc
.end
