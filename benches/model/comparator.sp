* pwm_comparator thresholds, trim step and hysteresis, comparators A and B

* SUPPLIES AND BIAS
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
iibias vdd5 ibias 10u
iiocp vdd5 iocp 10u
xbias vdd5 0 ibias iocp vcm ib_pre ib_tri ib_cmpa ib_cmpb iref_a iref_b bias_gen

* INPUTS AT VCM, 1 KOHM A SIDE
* inp takes the ramp, as the preamplifier output does in the channel, and inm
* stays at VCM as the triangle's mid level. The ramp is set in the control section.
vramp ramp vcm pwl(0 0 1u 0)
rinp_a ramp inp_a 1k
rinp_b ramp inp_b 1k
rinm_a vcm inm_a 1k
rinm_b vcm inm_b 1k

* TRIM CODE AND HYSTERESIS, 1.8 V THROUGH 1 KOHM
vt6 t6 0 {vdd_logic}
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt6 t6 trim6 1k
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
vhyst hyst_src 0 0
rhyst hyst_src hyst_en 1k

xcmp_a vdd5 vdd18 0 inp_a inm_a pwm_a ib_cmpa hyst_en trim6 trim5 trim4 trim3 trim2 trim1 trim0 pwm_comparator
xcmp_b vdd5 vdd18 0 inp_b inm_b pwm_b ib_cmpb hyst_en trim6 trim5 trim4 trim3 trim2 trim1 trim0 pwm_comparator

* LOAD, DEAD-TIME GENERATORS WITH THE BRIDGE DISABLED
xdead_a vdd18 0 pwm_a 0 hs_on_a ls_on_a deadtime_gen
xdead_b vdd18 0 pwm_b 0 hs_on_b ls_on_b deadtime_gen
cw_pwm_a pwm_a 0 40f
cw_pwm_b pwm_b 0 40f
cw_hs_on_a hs_on_a 0 10f
cw_ls_on_a ls_on_a 0 10f
cw_hs_on_b hs_on_b 0 10f
cw_ls_on_b ls_on_b 0 10f

.save v(ramp) v(vcm) v(pwm_a) v(pwm_b) v(inp_a) v(inm_a) v(inp_b) v(inm_b)
.csparam logic_level = {vdd_logic}
.control
let thr_level = logic_level / 2

* RAMPS
* The mean of the rising and falling crossings cancels the comparator's delay,
* so the threshold ramps run at 20 mV/us with a 10 ns step, which places each
* crossing within 0.1 mV. In the hysteresis the two delays add, so its ramp
* runs ten times slower. Run 1 is code 64, run 2 code 0 over a span wide enough
* for either sign of the trim, run 3 code 127 about the mirror of code 0, and
* run 4 code 64 with hysteresis.
let thresholds_a = vector(4)
let thresholds_b = vector(4)
let rising_a = 0
let rising_b = 0
foreach run 1 2 3 4
  let ramp_slope = 20e3
  let ramp_step = 10n
  if $run = 1
    let ramp_center = 0
    let ramp_span = 0.03
  end
  if $run = 2
    let ramp_center = thresholds_a[0]
    let ramp_span = 0.1
    foreach bit 6 5 4 3 2 1 0
      alter vt$bit dc = 0
    end
  end
  if $run = 3
    let ramp_center = 2 * thresholds_a[0] - thresholds_a[1]
    let ramp_span = 0.02
    foreach bit 6 5 4 3 2 1 0
      alter vt$bit dc = $&logic_level
    end
  end
  if $run = 4
    let ramp_center = thresholds_a[0]
    let ramp_span = 0.025
    let ramp_slope = 2e3
    let ramp_step = 50n
    foreach bit 5 4 3 2 1 0
      alter vt$bit dc = 0
    end
    alter vhyst dc = $&logic_level
  end

  let ramp_time = 2 * ramp_span / ramp_slope
  let ramp_corners = vector(6)
  let ramp_corners[0] = 0
  let ramp_corners[1] = ramp_center - ramp_span
  let ramp_corners[2] = ramp_time
  let ramp_corners[3] = ramp_center + ramp_span
  let ramp_corners[4] = 2 * ramp_time
  let ramp_corners[5] = ramp_center - ramp_span
  alter @vramp[pwl] = ramp_corners
  let ramp_stop = 2 * ramp_time
  tran $&ramp_step $&ramp_stop

  let thr_in = v(inp_a) - v(inm_a)
  let thr_out = v(pwm_a)
  .include $ROOT/benches/measure/thresholds.inc
  let thresholds_a[$run - 1] = (thr_up + thr_down) / 2
  let rising_a = thr_up
  let thr_in = v(inp_b) - v(inm_b)
  let thr_out = v(pwm_b)
  .include $ROOT/benches/measure/thresholds.inc
  let thresholds_b[$run - 1] = (thr_up + thr_down) / 2
  let rising_b = thr_up
  destroy
end

* FIGURES
let cmp_a_threshold_v = thresholds_a[0]
let cmp_b_threshold_v = thresholds_b[0]
let cmp_a_step_v = (thresholds_a[1] - thresholds_a[2]) / 127
let cmp_b_step_v = (thresholds_b[1] - thresholds_b[2]) / 127
let cmp_a_hyst_v = 2 * (rising_a - thresholds_a[3])
let cmp_b_hyst_v = 2 * (rising_b - thresholds_b[3])
echo "cmp_a_threshold_v = $&cmp_a_threshold_v"
echo "cmp_b_threshold_v = $&cmp_b_threshold_v"
echo "cmp_a_step_v = $&cmp_a_step_v"
echo "cmp_b_step_v = $&cmp_b_step_v"
echo "cmp_a_hyst_v = $&cmp_a_hyst_v"
echo "cmp_b_hyst_v = $&cmp_b_hyst_v"
.endc
.end
