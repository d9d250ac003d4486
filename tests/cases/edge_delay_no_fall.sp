edge delays refuse an output that never falls
* expect: fail
vin in 0 pwl(0 0 99n 0 101n 1 599n 1 601n 0)
vout out 0 pwl(0 0 134n 0 136n 1.8)
rin in 0 1k
rout out 0 1k
.control
tran 0.1n 1u
let dly_in = v(in)
let dly_out = v(out)
let dly_in_level = 0.5
let dly_out_level = 0.9
.include $ROOT/benches/measure/edge_delay.inc
let dly_rise_ns = dly_rise * 1e9
echo "delay_rise_ns = $&dly_rise_ns"
let dly_fall_ns = dly_fall * 1e9
echo "delay_fall_ns = $&dly_fall_ns"
let dly_worst_ns = dly_worst * 1e9
echo "delay_ns = $&dly_worst_ns"
.endc
.end
