denbtl ocp: trip level and response with a load terminal shorted to ground

* Both bridge sides, the channel's bias_gen and cal_ctrl (co-simulated).
* outp_load is shorted to ground through 50 mohm.
.include $ROOT/spice/channel.spice
.include $ROOT/spice/cal_ctrl_cosim.spice

* SUPPLIES AND REFERENCES
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
vss vss 0 0
iibias vdd5 ibias 10u
iiocp vdd5 iocp 10u
xbias vdd5 vss ibias iocp vcm ib_pre ib_tri ib_cmpa ib_cmpb iref_a iref_b bias_gen

* PHASES
* Phase 1 (to 18 us) holds HS on from zero current until the trip, for trip_a.
* A PWM ramp would always peak at a turn-off, where the held decision, which
* leans toward trip, would fire first and give a lower level. Above 1.25 A (at
* 5 V) the shorted terminal's ground end is lifted, so the coil sees about
* 0.44 V and the current ramps ten times slower to the trip. trip_a is then the
* comparator's own level, and not the level plus its delay on the fast ramp, so
* the response phases count the comparator's delay.
* Phases 2 to 9 start every 16 us, each with a reset that clears the fault.
* Each ramps the current to delta below trip_a, turns HS off for the off-time
* of its duty, then turns it on again and off a set lead after the current
* crosses trip_a: 20% duty in phases 2 to 5 and 50% in 6 to 9, each with leads
* of 5, 50, 100 and 200 ns. delta puts the crossing near the end of an
* on-time of the duty's length, and keeps the peak before it clear of the
* held decision's lean.
* Below 5 V the schedule is stretched and delta moved in the control section.
.csparam logic_level = {vdd_logic}
vwin win 0 pwl(0 0 4.5u 0 4.502u 1 17.95u 1 17.952u 0 21.5u 0 21.502u 1 33.95u 1 33.952u 0
+ 37.5u 0 37.502u 1 49.95u 1 49.952u 0 53.5u 0 53.502u 1 65.95u 1 65.952u 0 69.5u 0 69.502u 1
+ 81.95u 1 81.952u 0 85.5u 0 85.502u 1 97.95u 1 97.952u 0 101.5u 0 101.502u 1 113.95u 1
+ 113.952u 0 117.5u 0 117.502u 1 129.95u 1 129.952u 0 133.5u 0 133.502u 1 145.95u 1 145.952u 0)
vclear clear 0 pwl(0 1 1u 1 1.002u 0 18u 0 18.002u 1 18.3u 1 18.302u 0 34u 0 34.002u 1 34.3u 1
+ 34.302u 0 50u 0 50.002u 1 50.3u 1 50.302u 0 66u 0 66.002u 1 66.3u 1 66.302u 0 82u 0 82.002u 1
+ 82.3u 1 82.302u 0 98u 0 98.002u 1 98.3u 1 98.302u 0 114u 0 114.002u 1 114.3u 1 114.302u 0
+ 130u 0 130.002u 1 130.3u 1 130.302u 0)
vdelta delta 0 pwl(0 -10 18u -10 18.002u 0.05 82u 0.05 82.002u 0.22)
voff_time off_time 0 pwl(0 100 18u 100 18.002u 2.286 82u 2.286 82.002u 1.429)
vlead lead 0 pwl(0 1000 18u 1000 18.002u 5 34u 5 34.002u 50 50u 50 50.002u 100 66u 100 66.002u 200
+ 82u 200 82.002u 5 98u 5 98.002u 50 114u 50 114.002u 100 130u 100 130.002u 200)

* CONTROLLER
* The clock runs at 10 MHz in a burst at the start of each phase, until
* bridge_en has risen. The fault path has no clock in it.
vclk_gate clk_gate 0 pwl(0 0 0.46u 0 0.462u 1 4.06u 1 4.062u 0 18.06u 0 18.062u 1 21.36u 1
+ 21.362u 0 34.06u 0 34.062u 1 37.36u 1 37.362u 0 50.06u 0 50.062u 1 53.36u 1 53.362u 0 66.06u 0
+ 66.062u 1 69.36u 1 69.362u 0 82.06u 0 82.062u 1 85.36u 1 85.362u 0 98.06u 0 98.062u 1 101.36u 1
+ 101.362u 0 114.06u 0 114.062u 1 117.36u 1 117.362u 0 130.06u 0 130.062u 1 133.36u 1 133.362u 0)
bclk clk_src 0 v = {vdd_logic} * v(clk_gate) * 0.5 * (1 + tanh(10 * sin(6.2832e7 * time)))
rclk clk_src clk 100
brst rst_src 0 v = {vdd_logic} * (1 - v(clear))
rrst rst_src rst_n 1k
vcal cal_en 0 0
xctl vdd18 vss clk rst_n cal_en pwm_a pwm_b trip_a trip_b
+ ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ hyst_en tri_hold in_short bridge_en cal_done fault cal_ctrl_cosim

* HS COMMAND
* Each state below is a 1 pF node charged at 1 V/ns and emptied by clear.
* held follows the switch current (1 V/A) until the first trip and then keeps
* it. charged is set when the current reaches held - delta, timer counts
* microseconds from then, so go comes one off-time later. crossed is set when
* the current then reaches held, and lag counts nanoseconds from then to the
* lead. command follows its target with a 1 ns time constant.
.func step(x) {0.5 * (1 + tanh(x))}
.func state(x) {step((x - 0.5) / 0.05)}
bcaptured 0 captured i = 1m * step((v(trip_a) - 0.5 * {vdd_logic}) / 0.05) * step((1.2 - v(captured)) / 0.05)
bheld 0 held i = 1m * (1 - state(v(captured))) * (i(vcoil_a) - v(held))
bcharged 0 charged i = 1m * v(win) * step((i(vcoil_a) - v(held) + v(delta)) / 0.5m)
+ * step((1.2 - v(charged)) / 0.05) - 1m * v(clear) * v(charged)
btimer 0 timer i = 1u * state(v(charged)) - 1m * v(clear) * v(timer)
bcrossed 0 crossed i = 1m * step((v(timer) - v(off_time)) / 0.002) * step((i(vcoil_a) - v(held)) / 0.2m)
+ * step((1.2 - v(crossed)) / 0.05) - 1m * v(clear) * v(crossed)
blag 0 lag i = 1m * state(v(crossed)) - 1m * v(clear) * v(lag)
ccaptured captured 0 1p
cheld held 0 1p
ccharged charged 0 1p
ctimer timer 0 1p
ccrossed crossed 0 1p
clag lag 0 1p
bcommand 0 command i = 1m * (v(win) * (1 - state(v(charged)) + step((v(timer) - v(off_time)) / 0.002)
+ * (1 - step((v(lag) - v(lead)) / 0.05))) - v(command))
ccommand command 0 1p
bpwm_a pwm_a_src 0 v = {vdd_logic} * v(command)
rpwm_a pwm_a_src pwm_a 1k

* Side B switches in phase with side A, as both sides do at zero input. Its
* edges then fall on side A's, which keeps the run short.
bpwm_b pwm_b_src 0 v = {vdd_logic} * v(command)
rpwm_b pwm_b_src pwm_b 1k

* OUTPUT STAGE
xside_a vdd5 vdd18 vss pwm_a bridge_en iref_a outp trip_a bridge_side
xside_b vdd5 vdd18 vss pwm_b bridge_en iref_b outn trip_b bridge_side

* BENCH LOAD, OUTP_LOAD SHORTED THROUGH 50 MOHM
vcoil_a outp coil_in_p 0
lcoil_p coil_in_p coil_p 22u
rcoil_p coil_p outp_load 0.1
rpar_p coil_in_p outp_load 1k
cload_p outp_load vss 1u
lcoil_n outn coil_n 22u
rcoil_n coil_n outn_load 0.1
rpar_n outn outn_load 1k
cload_n outn_load vss 1u
rload outp_load outn_load 8
rshort outp_load short_end 50m

* SLOW RAMP IN PHASE 1
* lift_level follows the short's end voltage that leaves 0.44 V across the coil,
* and is kept when lifted is set at 1.25 A. The lift is dropped by clear at the
* end of phase 1. Below 5 V the lift comes 0.025 A lower for each volt, because
* the trip level falls by up to 0.1 A at 3.0 V.
vslow slow 0 pwl(0 0 4.5u 0 4.502u 1 17.95u 1 17.952u 0)
blifted 0 lifted i = 1m * v(slow) * step((i(vcoil_a) - 1.25 + {0.025*max(0, 5 - vdd)}) / 0.5m)
+ * step((1.2 - v(lifted)) / 0.05) - 1m * v(clear) * v(lifted)
blift_level 0 lift_level i = 1m * (1 - state(v(lifted)))
+ * (v(outp) - 0.15 * i(vcoil_a) - 0.44 - v(lift_level))
clifted lifted 0 1p
clift_level lift_level 0 1p
bshort short_end 0 v = state(v(lifted)) * v(lift_level)

* The load capacitors start at VDD5/2; the shorted one discharges at once.
.ic v(outn_load)={vdd/2}

.save i(vcoil_a) v(trip_a) v(fault) v(vdd5) v(vdd18) v(pwm_a) v(held) v(short_end)
+ v(xside_a.gp) v(xside_a.gn) v(xside_b.gp) v(xside_b.gn)
.options method=gear maxord=2 reltol=1e-3 abstol=1e-9 vntol=1e-5
.csparam supply_v = {vdd}
.control

* LOW SUPPLY
* Below 5 V the coil sees less voltage, so every time of the schedule is
* stretched by (5 V / VDD5) squared, as in ocp_block. In the 50% cases delta
* shrinks by the ramp that a 1.43 us on-time loses, (5 V - VDD5) / 22 uH. The
* 20% cases keep 0.05 A, their clearance from the lean. At 3.0 V a 20% on-time
* regains little more than a 20% off-time loses, so these crossings come after
* a longer on-time. The sources are altered here, and only below 5 V, because
* numparam rounds a scaled time differently from the literal and moves the
* 5 V figures.
let stretch = 1
set stop_time = 146u
if supply_v < 5
  let stretch = 25 / (supply_v * supply_v)
  foreach source vwin vclear vdelta voff_time vlead vclk_gate vslow
    let schedule = @{$source}[coeffs]
    let position = vector(length(schedule))
    let is_time = 1 - position + 2 * floor(position / 2)
    let schedule = schedule * (1 + (stretch - 1) * is_time)
    alter @{$source}[pwl] = schedule
  end
  let schedule = @vdelta[coeffs]
  let schedule[length(schedule) - 1] = 0.22 - 1.429u * (5 - supply_v) / 22u
  alter @vdelta[pwl] = schedule
  let stretched_stop = 146u * stretch
  set stop_time = $&stretched_stop
end

tran 2n $stop_time 0 20n uic
rusage all

let supply = v(vdd5)
let hs_off_a = (supply - v(xside_a.gp)) lt 0.7
let ls_off_a = v(xside_a.gn) lt 0.7
let hs_off_b = (supply - v(xside_b.gp)) lt 0.7
let ls_off_b = v(xside_b.gn) lt 0.7
let ocp_bridge_off = hs_off_a * ls_off_a * hs_off_b * ls_off_b
let ocp_current = i(vcoil_a)
let ocp_trip = v(trip_a)
let ocp_command = v(pwm_a)
let ocp_level = 0.5 * logic_level
let ocp_first_from = 4.5u * stretch
let ocp_first_to = 18u * stretch
let ocp_from = (vector(8) * 16u + 18u) * stretch
let ocp_to = ocp_from + 15.95u * stretch
let ocp_duty = vector(8)
let ocp_duty[0] = 20
let ocp_duty[1] = 20
let ocp_duty[2] = 20
let ocp_duty[3] = 20
let ocp_duty[4] = 50
let ocp_duty[5] = 50
let ocp_duty[6] = 50
let ocp_duty[7] = 50
.include $ROOT/benches/measure/ocp_response.inc
.endc
.end
