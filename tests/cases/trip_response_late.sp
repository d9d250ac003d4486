trip level and response, trip after the crossing
* expect: trip_a 1.245 +-0.0005
* expect: response_ns 150 +-0.5
vcur cur 0 pwl(0 0.9 2u 1.5)
vtrip trip 0 pwl(0 0 1.149u 0 1.151u 1.8)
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
