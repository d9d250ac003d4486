* triangle_gen amplitude and mid level in Run

* SUPPLIES AND BIAS
* The operating point starts the run with VCM settled.
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
iibias vdd5 ibias 10u
iiocp vdd5 iocp 10u
xbias vdd5 0 ibias iocp vcm ib_pre ib_tri ib_cmpa ib_cmpb iref_a iref_b bias_gen

* CLOCK AND HOLD AT 1.8 V THROUGH LEVEL SHIFTERS
* Hold is released 5 ns after the second rising clock edge, as the controller
* releases it on a clock edge.
.param period = {1/350k}
.param release = {period + 5n}
vclk clk_src 0 pulse(0 {vdd_logic} 0 2n 2n {period/2-2n} {period})
rclk clk_src clk 100
vhold hold_src 0 pwl(0 {vdd_logic} {release} {vdd_logic} {release+2n} 0)
rhold hold_src hold 1k
xshift_clk vdd5 vdd18 0 clk clk_hv clk_hvb level_shifter
xshift_hold vdd5 vdd18 0 hold tri_hold_hv tri_hold_hvb level_shifter
xtri vdd5 0 clk_hv vcm tri ib_tri tri_hold_hv triangle_gen
cw_clk_hv clk_hv 0 40f
cw_hold_hv tri_hold_hv 0 40f
cw_tri tri 0 100f

* COMPARATOR LOAD, PREAMP OUTPUTS AT MID LEVEL
vpre pre_src 0 {vdd/2}
rpre pre_src pre 1k
vtrim_high trim_high 0 {vdd_logic}
xcmp_a vdd5 vdd18 0 pre tri out_a ib_cmpa 0 trim_high 0 0 0 0 0 0 pwm_comparator
xcmp_b vdd5 vdd18 0 pre tri out_b ib_cmpb 0 trim_high 0 0 0 0 0 0 pwm_comparator

.save v(tri) v(vcm)
.control

* RUN TO THE SETTLED WINDOW
* The servo brings the mid level within 0.2 mV of its final value by 12 periods
* after release, and the amplitude over the 4 periods from there within 0.6 mV.
* A 50 ns step gives the peaks of a 2 ns step within 0.2 mV.
let level_period = 1 / 350e3
let level_release = level_period + 5n
let level_settled = level_release + 12 * level_period
let run_stop = level_settled + 4 * level_period + 10n
tran 50n $&run_stop

let tri_wave = v(tri)
let vcm_wave = v(vcm)
.include $ROOT/benches/measure/triangle_levels.inc
let window_end = level_settled + 4 * level_period
let tri_mean = -1
let vcm_mean = -1
meas tran tri_mean avg v(tri) from=$&level_settled to=$&window_end
meas tran vcm_mean avg v(vcm) from=$&level_settled to=$&window_end
if tri_mean <= 0 or vcm_mean <= 0
  echo "triangle: no mean level in the window"
  quit 1
end
let tri_vpp_v = amplitude_vpp
let tri_mid_v = tri_mean
let vcm_v = vcm_mean
echo "tri_vpp_v = $&tri_vpp_v"
echo "tri_mid_v = $&tri_mid_v"
echo "vcm_v = $&vcm_v"
.endc
.end
