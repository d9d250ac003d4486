thresholds refuse a missing output vector
* expect: fail
vin in 0 pwl(0 0 10u 1 20u 0)
vout out 0 pwl(0 0 4u 0 4.01u 1.8 17u 1.8 17.01u 0)
rin in 0 1k
rout out 0 1k
.control
tran 5n 20u
let thr_in = v(in)

let thr_level = 0.9
.include $ROOT/benches/measure/thresholds.inc
echo "threshold_up_v = $&thr_up"
echo "threshold_down_v = $&thr_down"
.endc
.end
