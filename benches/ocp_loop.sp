OCP holding amplifier loop stability
* The loop is opened at the amplifier's own test point RLOOP, a gate resistor that
* carries no DC current. It is altered to 1e15 ohm for the ac runs, a 1e12 H
* inductor across it keeps the DC operating point, and a 1 F capacitor from an ac
* source drives the gate side. The loop gain is minus the sense voltage over the
* driven gate. HS is on into a resistive load, at the trip current and at 0.3 A.

* Both loads scale with VDD5, so the currents stay near 1.3 A and 0.3 A at any supply.
.param rload={3.5*vdd/5} rlight={16*vdd/5}
.csparam load_ohm = {rload}
.csparam light_ohm = {rlight}

* SUPPLIES AND BIAS
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
iiref iref 0 10u

* HIGH SIDE ON, LOW SIDE OFF
vgp gp_src 0 0
rgp gp_src gp 1
vgn gn_src 0 0
rgn gn_src gn 1
xhb vdd5 0 gp gn out hs_drain sense half_bridge
rl out 0 {rload}

xocp vdd5 vdd18 0 sense hs_drain gp iref trip ocp_sense

* LOAD ON TRIP, ONE CONTROLLER INPUT
xlp tripb trip vdd18 vdd18 sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln tripb trip 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOOP BREAK, INACTIVE UNTIL ALTERED
lbreak sense xocp.sense_gate 1e12
vinj inj 0 dc 0 ac 1
cinj inj xocp.sense_gate 1e-18

.save out sense hs_drain xocp.sense_gate xocp.gate

.control
op
let hs_current = v(out) / load_ohm
let hold_error_mv = 1000 * (v(sense) - v(hs_drain))
echo "hs_current_a = $&hs_current"
echo "hold_error_mv = $&hold_error_mv"
print v(xocp.gate)

alter @r.xocp.xrloop.x0.rbody[r] = 1e15
alter cinj = 1
ac dec 50 1e3 1e10
let loop_gain = -v(sense) / v(xocp.sense_gate)
set pm_figure = phase_margin_trip_deg
.include $ROOT/benches/measure/phase_margin.inc
set pm_trip = $&pm_worst
meas ac loop_dc_db find vdb(sense) at=1e3

alter rl = $&light_ohm
ac dec 50 1e3 1e10
let loop_gain = -v(sense) / v(xocp.sense_gate)
set pm_figure = phase_margin_light_deg
.include $ROOT/benches/measure/phase_margin.inc
let phase_margin_deg = pm_worst
if $pm_trip < pm_worst
  let phase_margin_deg = $pm_trip
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
