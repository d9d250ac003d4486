bridge start that never comes
* expect: fail
vcm vcm 0 2.5
ven en 0 0
* 2 V peak to peak about 2.48 V, period 2 us
vtri tri 0 pwl(0 2.48 10u 2.48 10.5u 3.48 11.5u 1.48 12.5u 3.48 13.5u 1.48 14.5u 3.48
+ 15.5u 1.48 16.5u 3.48 17.5u 1.48 18.5u 3.48 19.5u 1.48 20.5u 3.48 21.5u 1.48)
rtri tri 0 1meg
.control
tran 10n 24u
let bs_after = 5u
let bs_period = 2u
let bs_level = 0.9
let bs_enable = v(en)
let bs_tri = v(tri)
let bs_vcm = v(vcm)
.include $ROOT/benches/measure/bridge_start.inc
let start_us = 1e6 * bs_time
let mid_error_mv = 1e3 * bs_mid_error
echo "start_us = $&start_us"
echo "mid_error_mv = $&mid_error_mv"
.endc
.end
