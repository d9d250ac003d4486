* preamp gain, offsets and input-referred noise in Run

* SUPPLIES AND BIAS
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
iibias vdd5 ibias 10u
iiocp vdd5 iocp 10u
xbias vdd5 0 ibias iocp vcm ib_pre ib_tri ib_cmpa ib_cmpb iref_a iref_b bias_gen

* INPUT, 1.5 V COMMON MODE, 100 OHM A SIDE
* The source resistors make no noise, so the noise figure is the preamplifier's own.
vcm_in cm_in 0 1.5
vdiff diff 0 dc 0 ac 1
einp src_p cm_in diff 0 0.5
einn src_n cm_in diff 0 -0.5
rsrc_p src_p inp 100 noisy=0
rsrc_n src_n inn 100 noisy=0
vshort short_src 0 0
rshort short_src in_short_hv 1k
xpre vdd5 0 inp inn outp outn vcm ib_pre in_short_hv preamp

* COMPARATOR LOAD, TRIM CODE 64, TRIANGLE HELD AT MID LEVEL
vtri tri_src 0 {vdd/2}
rtri tri_src tri 1k noisy=0
vtrim_high trim_high 0 {vdd_logic}
xcmp_a vdd5 vdd18 0 outp tri out_a ib_cmpa 0 trim_high 0 0 0 0 0 0 pwm_comparator
xcmp_b vdd5 vdd18 0 outn tri out_b ib_cmpb 0 trim_high 0 0 0 0 0 0 pwm_comparator

.csparam supply_v = {vdd}
.control
* Noise totals in V^2, so signed contributions add
set sqrnoise

* VCM AND GAIN IN RUN
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
set run_plot = $curplot
dc vdiff -0.15 0.15 0.15
let dc_out = v(outp) - v(outn)
let dc_in = v(inp) - v(inn)
if length(dc_out) <> 3
  echo "preamp: the DC sweep did not reach all three points"
  quit 1
end
let preamp_gain = (dc_out[2] - dc_out[0]) / (dc_in[2] - dc_in[0])
let preamp_offset_v = dc_out[1]
echo "preamp_gain = $&preamp_gain"
echo "preamp_offset_v = $&preamp_offset_v"

* INPUT SHORT
alter vshort dc = $&supply_v
op
let preamp_short_offset_v = v(outp) - v(outn)
echo "preamp_short_offset_v = $&preamp_short_offset_v"
alter vshort dc = 0

* NOISE IN RUN, 20 HZ TO 20 KHZ
* The kit gives the fully-on nfets of the input switches (xm32, xm34) a negative
* thermal noise. Their contributions are taken out of the total and replaced by
* the thermal noise of the whole switch, which is in series with Rin (xr1, xr2)
* and so is Rin's own contribution scaled by the DC voltage ratio across the two.
* That counts the pfet halves twice, which is conservative and small. The result
* must lie above the noise of Rin and Rf alone.
noise v(outp,outn) vdiff dec 20 20 20k 1
let noise_total = -1
let switch_noise = 1e9
let rin_p_noise = -1
let rin_n_noise = -1
let rf_noise = -1
let noise_total = inoise_total
let switch_noise = inoise_total.m.xpre.xm32.msky130_fd_pr__nfet_g5v0d10v5 + inoise_total.m.xpre.xm34.msky130_fd_pr__nfet_g5v0d10v5
let rin_p_noise = inoise_total_r.xpre.xr1.x0.rbody_thermal + inoise_total_r.xpre.xr1.x0.rhead_thermal
let rin_n_noise = inoise_total_r.xpre.xr2.x0.rbody_thermal + inoise_total_r.xpre.xr2.x0.rhead_thermal
let rf_noise = inoise_total_r.xpre.xr3.x0.rbody_thermal + inoise_total_r.xpre.xr3.x0.rhead_thermal
+ + inoise_total_r.xpre.xr4.x0.rbody_thermal + inoise_total_r.xpre.xr4.x0.rhead_thermal
if noise_total <= 0 or switch_noise > 1 or rin_p_noise <= 0 or rin_n_noise <= 0 or rf_noise <= 0
  echo "preamp: a noise contribution is missing"
  quit 1
end
let run_inp = {$run_plot}.v(inp)
let run_inn = {$run_plot}.v(inn)
let run_inp_r = {$run_plot}.v(xpre.inp_r)
let run_inn_r = {$run_plot}.v(xpre.inn_r)
let rin_drop_p = abs(run_inp_r - {$run_plot}.v(xpre.sum_p))
let rin_drop_n = abs(run_inn_r - {$run_plot}.v(xpre.sum_n))
if rin_drop_p < 10m or rin_drop_n < 10m
  echo "preamp: too little DC current in Rin to scale the switch noise"
  quit 1
end
let switch_estimate = rin_p_noise * abs(run_inp - run_inp_r) / rin_drop_p
+ + rin_n_noise * abs(run_inn - run_inn_r) / rin_drop_n
let noise_corrected = noise_total - switch_noise + switch_estimate
let resistor_noise = rin_p_noise + rin_n_noise + rf_noise
if abs(switch_noise) > 0.1 * (rin_p_noise + rin_n_noise)
  echo "preamp: the switches' noise is too large for the correction"
  quit 1
end
if noise_corrected > resistor_noise
  let preamp_noise_vrms = sqrt(noise_corrected)
  let preamp_resistor_noise_vrms = sqrt(resistor_noise)
  echo "preamp_noise_vrms = $&preamp_noise_vrms"
  echo "preamp_resistor_noise_vrms = $&preamp_resistor_noise_vrms"
else
  echo "preamp: the noise is below that of its own resistors"
  quit 1
end
.endc
.end
