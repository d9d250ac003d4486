* channel DC gain from the input pins to the load, two DC points

.include $ROOT/benches/harness/run_sequence.inc
.include $ROOT/benches/harness/channel.inc
.include $ROOT/benches/harness/edge_grid.inc

* START
* VCM's decoupling capacitor starts at its divider's level, so the triangle can
* be released after two clocks instead of the 57 us that VCM takes from 0 V.
* The load capacitors start at VDD5/2 (channel.inc).
.ic v(xdut.vcm)={vdd/2}
vrst rst_src 0 0
vcal cal_src 0 0

* INPUT, 1.5 V COMMON MODE
* -0.3 V differential is ramped in over 10 us from 12 us, and +0.3 V over the
* 20 us after window 1, at the same rate. Each window is 4 periods long and
* starts 35 us after its ramp ends. The load's differential mode (44 uH into
* 0.5 uF and 8 ohm) lags a ramp by about 6 us and decays with 7.5 us, so a
* shorter wait leaves an undershoot of several mV. The common-mode ring that the
* ramps excite adds about 1.5 mV at the load. Against a run that waits 70 us
* after each ramp, both points read 3.7 mV smaller and the gain 0.28% lower
* at tt.
.param ramp1 = 12u
.param window1 = {ramp1 + 10u + 35u}
.param ramp2 = {window1 + 4 * clock_period}
.param window2 = {ramp2 + 20u + 35u}
.param stop = {window2 + 4 * clock_period + 10n}
vcm_in cm_in 0 1.5
vdiff diff cm_in pwl(0 0 {ramp1} 0 {ramp1 + 10u} -0.3 {ramp2} -0.3 {ramp2 + 20u} 0.3)
einp inp_src cm_in diff cm_in 0.5
einn inn_src cm_in diff cm_in -0.5

* EDGE GRID FROM 3 PERIODS BEFORE EACH WINDOW
vgrid grid_en 0 pwl(0 0 {window1 - 3 * clock_period} 0 {window1 - 3 * clock_period + 10n} {vdd_logic}
+ {ramp2} {vdd_logic} {ramp2 + 10n} 0 {window2 - 3 * clock_period} 0 {window2 - 3 * clock_period + 10n} {vdd_logic})

.save v(outp_load) v(outn_load) v(inp) v(inn) v(vdd18) v(xdut.pwm_a) v(xdut.pwm_b)
+ v(xdut.trip_a) v(xdut.trip_b) v(xdut.in_short)
.csparam period = {clock_period}
.csparam window_low = {window1}
.csparam window_high = {window2}
.csparam stop_time = {stop}
.control
tran 5n $&stop_time 0 50n uic

* RUN REACHED, NO TRIP
let vdd18_level = 0
meas tran vdd18_level find v(vdd18) at=1u
let half_logic = 0.5 * vdd18_level
let run_at = -1
meas tran run_at when v(xdut.in_short)=$&half_logic fall=1
if run_at <= 0 or run_at > window_low
  echo "channel_gain: the input short did not open before window 1"
  quit 1
end
let trip_max = 1e9
meas tran trip_max max v(xdut.trip_a) from=1u to=$&stop_time
let trip_b_max = 1e9
meas tran trip_b_max max v(xdut.trip_b) from=1u to=$&stop_time
if trip_max > half_logic or trip_b_max > half_logic
  echo "channel_gain: an overcurrent trip rose during the run"
  quit 1
end

* WINDOW MEANS
let vload = v(outp_load) - v(outn_load)
let vin = v(inp) - v(inn)
let low_end = window_low + 4 * period
let high_end = window_high + 4 * period
let vload_low = 1e9
let vload_high = 1e9
let vin_low = 1e9
let vin_high = 1e9
meas tran vload_low avg vload from=$&window_low to=$&low_end
meas tran vload_high avg vload from=$&window_high to=$&high_end
meas tran vin_low avg vin from=$&window_low to=$&low_end
meas tran vin_high avg vin from=$&window_high to=$&high_end
if vload_low > 1e8 or vload_high > 1e8 or vin_low > 1e8 or vin_high > 1e8
  echo "channel_gain: a window mean is missing"
  quit 1
end
if vin_high - vin_low < 0.5
  echo "channel_gain: the input did not reach both points"
  quit 1
end

* EDGE STEPS
let es_a = v(xdut.pwm_a)
let es_b = v(xdut.pwm_b)
let es_level = half_logic
let es_period = period
let es_from = window_low
let es_to = low_end
.include $ROOT/benches/measure/edge_step.inc
let step_low = es_step
let es_from = window_high
let es_to = high_end
.include $ROOT/benches/measure/edge_step.inc
let step_high = es_step

let gain_vv = (vload_high - vload_low) / (vin_high - vin_low)
let vload_low_v = vload_low
let vload_high_v = vload_high
let vin_low_v = vin_low
let vin_high_v = vin_high
let edge_step_ns = 1e9 * step_low
if step_high > step_low
  let edge_step_ns = 1e9 * step_high
end
echo "gain_vv = $&gain_vv"
echo "vload_low_v = $&vload_low_v"
echo "vload_high_v = $&vload_high_v"
echo "vin_low_v = $&vin_low_v"
echo "vin_high_v = $&vin_high_v"
echo "edge_step_ns = $&edge_step_ns"
rusage traniter accept trantime
.endc
.end
