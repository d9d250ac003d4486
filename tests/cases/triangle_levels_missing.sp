triangle levels with no triangle vector
* expect: fail
vcm vcm 0 dc 2.5
rload vcm 0 1meg
.control
tran 10n 30u
let vcm_wave = v(vcm)
let level_period = 2u
let level_release = 10u
let level_settled = 14.5u
.include $ROOT/benches/measure/triangle_levels.inc
.endc
.end
