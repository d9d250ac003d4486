triangle generator amplitude, centring and loop stability
* Both loops are opened at gate resistors that carry no DC current: R3 at
* the integrator amplifier's inverting input and R4 between the servo output
* and the integrator's reference input. Each is altered to 1e15 ohm for its
* ac run, a 1e12 H inductor across it keeps the DC operating point, and a 1 F
* capacitor from an ac source drives the gate side. The integrating capacitor
* has no DC path in run mode, so a 1e12 H inductor across it sets the
* operating point of the ac runs and is open above 1 Hz.
*
* The integrator loop is measured with the servo loop open as well. Its
* feedback factor is the 5 pF capacitor against the 714 kohm ramp resistor,
* which falls towards DC (zero at DC, pole at 45 kHz), and the servo closes a
* second loop around the amplifier below 33 kHz. With the servo closed the
* return ratio leads by about 110 deg at 100 kHz and never shows a low
* frequency gain above unity. With the servo open it leads only by what the
* amplifier's first pole leaves of the zero at DC, which is more than 45 deg
* at 10 kHz at ff_cold, so the sweep starts at 100 kHz.
*
* Supplies ramp from 0 V over 1 us with tri_hold asserted from the start, so
* no state is set by hand. The sources' dc values serve the ac runs only. Hold is released after 12 clock periods, once vcm
* (6 us time constant) has settled.

.param period = {1/350k}
.param release = {12*period + 5n}

* SUPPLIES AND BIAS
vdd5 vdd5 0 dc {vdd} pwl(0 0 1u {vdd})
vdd18 vdd18 0 dc {vdd_logic} pwl(0 0 1u {vdd_logic})
iibias vdd5 ibias dc 10u pwl(0 0 1u 10u)
iiocp vdd5 iocp dc 10u pwl(0 0 1u 10u)
xbias vdd5 0 ibias iocp vcm ib_pre ib_tri ib_cmpa ib_cmpb iref_a iref_b bias_gen

* CLOCK AND HOLD AT 1.8 V THROUGH LEVEL SHIFTERS
vclk clk_src 0 pulse(0 {vdd_logic} 0 2n 2n {period/2-2n} {period})
rclk clk_src clk 1k
vhold hold_set 0 dc {vdd_logic} pwl(0 0 1u {vdd_logic} {release} {vdd_logic} {release+2n} 0)
vhold_ac hold_src hold_set dc 0
rhold hold_src hold 1k
xshift_clk vdd5 vdd18 0 clk clk_hv clk_hv_b level_shifter
xshift_hold vdd5 vdd18 0 hold tri_hold_hv tri_hold_hv_b level_shifter

vsupply_tri vdd5 vdd5_tri dc 0
xtri vdd5_tri 0 clk_hv vcm tri ib_tri tri_hold_hv triangle_gen

* COMPARATOR LOAD, PREAMP OUTPUTS HELD AT MID LEVEL
vpre pre_src 0 dc {vdd/2}
rpre pre_src pre 1k
vtrim_high trim_high 0 dc {vdd_logic}
xcmp_a vdd5 vdd18 0 pre tri out_a ib_cmpa 0 trim_high 0 0 0 0 0 0 pwm_comparator
xcmp_b vdd5 vdd18 0 pre tri out_b ib_cmpb 0 trim_high 0 0 0 0 0 0 pwm_comparator

* LOOP BREAKS, INACTIVE UNTIL ALTERED
lbreak_int xtri.sum xtri.int_minus 1e12
lbreak_servo xtri.servo_out xtri.int_plus 1e12
lint_dc xtri.sum int_dc 1e12
rint_dc int_dc tri 1e15
vinj_int inj_int 0 dc 0 ac 1
vinj_servo inj_servo 0 dc 0 ac 0
cinj_int inj_int xtri.int_minus 1e-18
cinj_servo inj_servo xtri.int_plus 1e-18

.save tri vcm vdd18 i(vsupply_tri) xtri.sum xtri.int_minus xtri.servo_out xtri.int_plus


.control
set num_threads=1

* RELEASE FROM HOLD AND RUN
* The 1e12 H inductors stall the transient's matrix, so they are made small
* for it. Across the gate resistors they change nothing, and the one across
* the integrating capacitor is opened by its series resistor.
alter lbreak_int = 1e-9
alter lbreak_servo = 1e-9
alter lint_dc = 1e-9
tran 2n 69u
let vdd_logic_value = v(vdd18)[length(time) - 1]
let tri_wave = v(tri)
let vcm_wave = v(vcm)
let level_period = 1 / 350e3
let level_release = 12 * level_period + 5e-9
let level_settled = level_release + 8 * level_period
.include $ROOT/benches/measure/triangle_levels.inc
let supply_end = level_settled + 4 * level_period
meas tran supply_average avg i(vsupply_tri) from=$&level_settled to=$&supply_end
let supply_ua = 1e6 * supply_average
echo "supply_ua = $&supply_ua"
let integrator_gate = @r.xtri.xr3.x0.rbody[r]
set integrator_gate_value = "$&integrator_gate"

* INTEGRATOR AMPLIFIER LOOP, RUN MODE, CLOCK STATIC
alter lbreak_int = 1e12
alter lbreak_servo = 1e12
alter lint_dc = 1e12
alter rint_dc = 1m
alter vhold_ac dc = -$&vdd_logic_value
alter @r.xtri.xr3.x0.rbody[r] = 1e15
alter @r.xtri.xr4.x0.rbody[r] = 1e15
alter cinj_int = 1
ac dec 50 100k 1e9
let loop_gain = -v(xtri.sum) / v(xtri.int_minus)
set pm_figure = phase_margin_deg
.include $ROOT/benches/measure/phase_margin.inc

* SERVO LOOP
alter @r.xtri.xr3.x0.rbody[r] = $integrator_gate_value
alter cinj_int = 1e-18
alter vinj_int acmag = 0
alter @r.xtri.xr4.x0.rbody[r] = 1e15
alter cinj_servo = 1
alter vinj_servo acmag = 1
ac dec 50 10 1e8
let loop_gain = -v(xtri.servo_out) / v(xtri.int_plus)
set pm_figure = servo_phase_margin_deg
.include $ROOT/benches/measure/phase_margin.inc
.endc
.end
