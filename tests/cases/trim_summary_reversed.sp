trim summary of a DAC of the wrong sign
* expect: trim_step_mv -1.1 +-0.001
* expect: trim_range_low_mv 70.4 +-0.01
* expect: trim_range_high_mv -69.3 +-0.01
v1 a 0 1
r1 a 0 1k
.control
op
compose trim_codes values 127 66 65 64 63 62 0
let trim_trips = 3e-3 + 1.1e-3 * (trim_codes - 64)
.include $ROOT/benches/measure/trim_summary.inc
.endc
.end
