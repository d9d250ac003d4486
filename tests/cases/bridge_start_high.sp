triangle mid level before a bridge start, 30 mV high
* expect: start_us 20 +-0.01
* expect: mid_error_mv 30 +-0.5
vcm vcm 0 2.5
ven en 0 pwl(0 0 20u 0 20.002u 1.8)
* 2 V peak to peak about 2.53 V, period 2 us
vtri tri 0 pwl(0 2.53 10u 2.53 10.5u 3.53 11.5u 1.53 12.5u 3.53 13.5u 1.53 14.5u 3.53
+ 15.5u 1.53 16.5u 3.53 17.5u 1.53 18.5u 3.53 19.5u 1.53 20.5u 3.53 21.5u 1.53)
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
