trim summary refuses a missing end code
* expect: fail
v1 a 0 1
r1 a 0 1k
.control
op
compose trim_codes values 0 62 63 64 65 66
let trim_trips = 3e-3 - 1.1e-3 * (trim_codes - 64)
.include $ROOT/benches/measure/trim_summary.inc
.endc
.end
