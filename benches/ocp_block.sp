OCP block check, trip level and late crossings
* The coil's far end is held so that about 0.9 A flows at the operating point, then
* shorted to ground, so the HS current ramps from there. trip_a comes from a
* ramp ten times slower, started just under the level found on the fast ramp. Each
* late case turns HS off a set time after the fast ramp crosses trip_a.

.param coil=22u far_start=4.64 hs_off=1 sim_stop=4u
.csparam far_start_v = {far_start}

* SUPPLIES AND BIAS
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
iiref iref 0 10u

* GATES, 5 NS EDGES THROUGH 0.2 OHM
vgp gp_src 0 pwl(0 0 {hs_off} 0 {hs_off+5n} {vdd})
rgp gp_src gp 0.2
vgn gn_src 0 0
rgn gn_src gn 0.2

xhb vdd5 0 gp gn out hs_drain sense half_bridge
xocp vdd5 vdd18 0 sense hs_drain gp iref trip ocp_sense

* COIL INTO A SHORT
vcoil out coil_in 0
lcoil coil_in coil_mid {coil}
rcoil coil_mid far 0.1
vfar far 0 pwl(0 {far_start} 10n 0)

* LOAD ON TRIP, ONE CONTROLLER INPUT
xlp tripb trip vdd18 vdd18 sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln tripb trip 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.csparam logic_level = {vdd_logic}
.csparam supply_v = {vdd}
.save i(vcoil) trip gp

.control
let rsp_trip_level = logic_level / 2

* FAST RAMP, 22 UH
tran 2n 4u
let rsp_current = i(vcoil)
let rsp_trip = v(trip)
let rsp_level = i(vcoil)[0] + 0.01
.include $ROOT/benches/measure/trip_response.inc
let trip_fast_a = rsp_current_at_trip
echo "trip_fast_a = $&trip_fast_a"
let start_current = i(vcoil)[0]
let path_ohm = (supply_v - far_start_v) / start_current
let slow_start = supply_v - (trip_fast_a - 0.03) * path_ohm
set slow_start = $&slow_start

* SLOW RAMP, 220 UH
alterparam coil = 220u
alterparam far_start = $slow_start
alterparam sim_stop = 3u
reset
tran 2n 3u
let rsp_current = i(vcoil)
let rsp_trip = v(trip)
let rsp_level = i(vcoil)[0] + 0.001
.include $ROOT/benches/measure/trip_response.inc
let trip_a = rsp_current_at_trip
echo "trip_a = $&trip_a"
set trip_a = $&trip_a
destroy all

* CROSSING OF TRIP_A ON THE FAST RAMP
alterparam coil = 22u
alterparam far_start = 4.64
reset
tran 2n 4u
let rsp_current = i(vcoil)
let rsp_trip = v(trip)
let rsp_level = $trip_a
.include $ROOT/benches/measure/trip_response.inc
let fast_response_ns = rsp_response * 1e9
echo "response_ramp_ns = $&fast_response_ns"
set cross_time = $&rsp_t_cross
destroy all

* LATE CROSSINGS
foreach lead 200 50 5
  let hs_off_time = $cross_time + $lead * 1e-9
  let stop_time = hs_off_time + 1.5e-6
  set hs_off_time = $&hs_off_time
  set stop_time = $&stop_time
  alterparam hs_off = $hs_off_time
  reset
  tran 2n $stop_time
  let rsp_current = i(vcoil)
  let rsp_trip = v(trip)
  let rsp_level = $trip_a
.include $ROOT/benches/measure/trip_response.inc
  let response_ns = rsp_response * 1e9
  echo "response_ns_lead_$lead = $&response_ns"
  destroy all
end

* TURN-OFF 400 NS AHEAD OF THE CROSSING MUST NOT TRIP
let hs_off_time = $cross_time - 400e-9
let stop_time = hs_off_time + 1.5e-6
set hs_off_time = $&hs_off_time
set stop_time = $&stop_time
alterparam hs_off = $hs_off_time
reset
tran 2n $stop_time
let trip_peak = 0
meas tran trip_peak max v(trip)
let false_trip = trip_peak > rsp_trip_level
echo "false_trip = $&false_trip"
.endc

.end
