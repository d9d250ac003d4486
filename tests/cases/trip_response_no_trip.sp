trip response refuses a trip that never rises
* expect: fail
vcur cur 0 pwl(0 0.9 2u 1.5)
vtrip trip 0 pwl(0 0 2u 0)
rcur cur 0 1k
rtrip trip 0 1k
.control
tran 1n 2u
let rsp_current = v(cur)
let rsp_trip = v(trip)
let rsp_trip_level = 0.9
let rsp_level = 1.2
.include $ROOT/benches/measure/trip_response.inc
let trip_a = rsp_current_at_trip
let response_ns = rsp_response * 1e9
echo "trip_a = $&trip_a"
echo "response_ns = $&response_ns"
.endc
.end
