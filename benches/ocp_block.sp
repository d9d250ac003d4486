OCP block check, trip level and late crossings
* The coil's far end is held 0.36 V below VDD5, so that about 0.9 A flows at the
* operating point at 5 V, then shorted to ground, so the HS current ramps from
* there. trip_a comes from a ramp ten times slower, started just under the level
* found on the fast ramp: the far end then drops by 0.46 V only. Each late case
* turns HS off a set time after the fast ramp crosses trip_a, first in one long
* on-time, then at 20% and 50% duty: HS is off for the off-time of the duty, and
* the current at turn-on is set so that the crossing falls near the end of an
* on-time of the duty's length.

.param coil=22u far_start={vdd-0.36} far_end=0 hs_first_off=1 hs_on_again=2 hs_off=3
.csparam far_start_v = {far_start}
* Below 5 V the start current and the ramp are both lower, so the ramps last
* longer by (5 V / VDD5) squared.
.csparam ramp_stretch = {max(1, 25/(vdd*vdd))}

* SUPPLIES AND BIAS
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
iiref iref 0 10u

* GATES, 5 NS EDGES THROUGH 2 OHM
* HS is on until hs_first_off, off until hs_on_again, then on until hs_off.
* With 0.2 ohm the HS gate's time constant was 20 ps, and trap rang on it in
* steps of 0.3 ps: one 50% duty case took 140 s at ss_hot, against 2 s here.
vgp gp_src 0 pwl(0 0 {hs_first_off} 0 {hs_first_off+5n} {vdd} {hs_on_again} {vdd}
+ {hs_on_again+5n} 0 {hs_off} 0 {hs_off+5n} {vdd})
rgp gp_src gp 2
vgn gn_src 0 0
rgn gn_src gn 2

xhb vdd5 0 gp gn out hs_drain sense half_bridge
xocp vdd5 vdd18 0 sense hs_drain gp iref trip ocp_sense

* COIL INTO A SHORT
vcoil out coil_in 0
lcoil coil_in coil_mid {coil}
rcoil coil_mid far 0.1
vfar far 0 pwl(0 {far_start} 10n {far_end})

* LOAD ON TRIP, ONE CONTROLLER INPUT
xlp tripb trip vdd18 vdd18 sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln tripb trip 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.csparam logic_level = {vdd_logic}
.csparam supply_v = {vdd}
.save i(vcoil) trip gp
* Gear's error estimate fell into steps of 1e-14 s at ss_hot in some duty cases,
* on node noise at the Newton tolerance, where trap ran through.
.options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5

.control
let rsp_trip_level = logic_level / 2
set first_start = $&far_start_v
let fast_stop = 4u * ramp_stretch
let slow_stop = 3u * ramp_stretch
set fast_stop = $&fast_stop
set slow_stop = $&slow_stop

* FAST RAMP
tran 2n $fast_stop
let rsp_current = i(vcoil)
let rsp_trip = v(trip)
let rsp_level = i(vcoil)[0] + 0.01
.include $ROOT/benches/measure/trip_response.inc
let trip_fast_a = rsp_current_at_trip
echo "trip_fast_a = $&trip_fast_a"
let start_current = i(vcoil)[0]
let path_ohm = (supply_v - far_start_v) / start_current
set path_ohm = $&path_ohm
set supply = $&supply_v
let slow_start = supply_v - (trip_fast_a - 0.03) * path_ohm
let slow_end = slow_start - 0.46
set slow_start = $&slow_start
set slow_end = $&slow_end
destroy all

* SLOW RAMP
alterparam far_start = $slow_start
alterparam far_end = $slow_end
reset
tran 2n $slow_stop
let rsp_current = i(vcoil)
let rsp_trip = v(trip)
let rsp_level = i(vcoil)[0] + 0.001
.include $ROOT/benches/measure/trip_response.inc
let trip_a = rsp_current_at_trip
echo "trip_a = $&trip_a"
set trip_a = $&trip_a
destroy all

* CROSSING OF TRIP_A ON THE FAST RAMP
alterparam far_start = $first_start
alterparam far_end = 0
reset
tran 2n $fast_stop
let rsp_current = i(vcoil)
let rsp_trip = v(trip)
let rsp_level = $trip_a
.include $ROOT/benches/measure/trip_response.inc
let fast_response_ns = rsp_response * 1e9
echo "response_ramp_ns = $&fast_response_ns"
set cross_time = $&rsp_t_cross
set fast_cross = $&rsp_t_cross
let before = rsp_t_cross - 20n
let after = rsp_t_cross + 20n
let current_before = 0
let current_after = 0
meas tran current_before find i(vcoil) at=$&before
meas tran current_after find i(vcoil) at=$&after
let slope = (current_after - current_before) / 40n
set slope = $&slope
destroy all

* LATE CROSSINGS IN ONE LONG ON-TIME
set late_worst = -1
foreach lead 200 100 50 20 5
  let hs_off_time = $cross_time + $lead * 1e-9
  let stop_time = hs_off_time + 1.5e-6
  set hs_off_time = $&hs_off_time
  set stop_time = $&stop_time
  alterparam hs_first_off = $hs_off_time
  reset
  tran 2n $stop_time
  let rsp_current = i(vcoil)
  let rsp_trip = v(trip)
  let rsp_level = $trip_a
.include $ROOT/benches/measure/trip_response.inc
  let response_ns = rsp_response * 1e9
  echo "response_ns_lead_$lead = $&response_ns"
  let late_worst = $late_worst
  if response_ns > late_worst
    let late_worst = response_ns
  end
  set late_worst = $&late_worst
  destroy all
end

* LATE CROSSINGS AT 20% AND 50% DUTY
* The first pass finds the crossing with HS left on, and moves the current at
* the operating point so that the crossing comes 100 ns before the end of a
* nominal on-time. The second pass finds the crossing again from there.
alterparam hs_first_off = 10n
alterparam hs_off = 1
foreach duty 20 50
  let off_time = 2.857e-6 * (1 - $duty / 100)
  let on_time = 2.857e-6 * $duty / 100
  let on_again = 10n + off_time
  set on_again = $&on_again
  set on_time = $&on_time
  set stop_time = 6e-6
  alterparam hs_on_again = $on_again
  let op_current = $trip_a - 0.04
  set op_current = $&op_current
  foreach pass 1 2
    let far_start = $supply - $op_current * $path_ohm
    set far_start = $&far_start
    alterparam far_start = $far_start
    reset
    tran 2n $stop_time
    let rsp_current = i(vcoil)
    let rsp_trip = v(trip)
    let rsp_level = $trip_a
.include $ROOT/benches/measure/trip_response.inc
    let early = rsp_t_cross - $on_again - ($on_time - 100n)
    let op_current = $op_current + early * $slope
    set op_current = $&op_current
    set cross_time = $&rsp_t_cross
    destroy all
  end
  foreach lead 200 100 50 20 5
    let hs_off_time = $cross_time + $lead * 1e-9
    let stop_time = hs_off_time + 1.5e-6
    let on_ns = 1e9 * (hs_off_time - $on_again)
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
    echo "on-time $&on_ns ns"
    echo "response_ns_duty{$duty}_lead_$lead = $&response_ns"
    let late_worst = $late_worst
    if response_ns > late_worst
      let late_worst = response_ns
    end
    set late_worst = $&late_worst
    destroy all
  end
  alterparam hs_off = 1
end

* WORST LATE CROSSING
echo "late_trip_ns = $late_worst"

* TURN-OFF 400 NS AHEAD OF THE CROSSING MUST NOT TRIP
alterparam far_start = $first_start
alterparam hs_on_again = 2
alterparam hs_off = 3
let hs_off_time = $fast_cross - 400e-9
let stop_time = hs_off_time + 1.5e-6
set hs_off_time = $&hs_off_time
set stop_time = $&stop_time
alterparam hs_first_off = $hs_off_time
reset
tran 2n $stop_time
let trip_peak = 0
meas tran trip_peak max v(trip)
let false_trip = trip_peak gt rsp_trip_level
echo "false_trip = $&false_trip"
.endc

.end
