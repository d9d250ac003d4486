overcurrent response refuses a phase that never crosses trip_a
* expect: fail
vcur cur 0 pwl(0 0 1u 0 11u 1.5 12u 0 15u 1.2 16u 1.35 17u 0 22u 1.2 23u 1.27 24u 0)
vtrip trip 0 pwl(0 0 9.499u 0 9.501u 1.8 11.999u 1.8 12.001u 0)
vcmd cmd 0 pwl(0 0 14.999u 0 15.001u 1.8 15.519u 1.8 15.521u 0 21.799u 0 21.801u 1.8
+ 22.549u 1.8 22.551u 0)
voff off 0 pwl(0 0 15.6u 0 15.602u 1 19.9u 1 19.902u 0 22.799u 0 22.801u 1 26.9u 1 26.902u 0)
rcur cur 0 1k
rtrip trip 0 1k
rcmd cmd 0 1k
roff off 0 1k
.control
tran 1n 27u
let ocp_current = v(cur)
let ocp_trip = v(trip)
let ocp_command = v(cmd)
let ocp_bridge_off = v(off)
let ocp_level = 0.9
let ocp_first_from = 0.5u
let ocp_first_to = 12.5u
let ocp_from = vector(2)
let ocp_to = vector(2)
let ocp_duty = vector(2)
let ocp_from[0] = 13u
let ocp_to[0] = 19.8u
let ocp_duty[0] = 20
let ocp_from[1] = 20u
let ocp_to[1] = 26.8u
let ocp_duty[1] = 50
.include $ROOT/benches/measure/ocp_response.inc
.endc
.end
