pwm_comparator characterisation
.param code=64 hyst=0
.param ramp_low=-0.12 ramp_high=0.12 ramp_time=24u
.param step_base=0 step_size=0
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
vload vdd18_load 0 {vdd_logic}
iib ib 0 10u
vcm cm 0 {vdd/2}
vramp rampn cm pwl(0 {ramp_low} {ramp_time} {ramp_high} {2*ramp_time} {ramp_low})
vstep inps rampn pulse({step_base} {step_base+step_size} 300n 2n 2n 1u 10u)
rinp inps inp 1k
rinm cm inm 1k
vhyst hyst_s 0 {hyst*vdd_logic}
rhyst hyst_s hyst_en 1k
vt6 t6 0 {vdd_logic*(floor(code/64)-2*floor(code/128))}
vt5 t5 0 {vdd_logic*(floor(code/32)-2*floor(code/64))}
vt4 t4 0 {vdd_logic*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd_logic*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd_logic*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd_logic*(code-2*floor(code/2))}
rt6 t6 trim6 1k
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
x1 vdd5 vdd18 0 inp inm out ib hyst_en trim6 trim5 trim4 trim3 trim2 trim1 trim0 pwm_comparator
xlp outb out vdd18_load vdd18_load sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln outb out 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_out out 0 10f
cw_outb outb 0 5f
.csparam logic_level = {vdd_logic}
.save v(inps) v(cm) v(out) i(vdd5) i(vdd18)
.control
let thr_level = logic_level / 2
compose trim_codes values 0 62 63 64 65 66 127
let trim_trips = trim_codes * 0
let trim_index = 0
foreach trim_code 0 62 63 64 65 66 127
alterparam code = $trim_code
reset
tran 10n 48u
let thr_in = v(inps) - v(cm)
let thr_out = v(out)
let thr_points = 0
let thr_points = length(thr_out)
let thr_in_points = 0
let thr_in_points = length(thr_in)
if thr_points < 3
echo "thresholds: no thr_out vector in plot $curplot"
quit 1
end
if thr_in_points <> thr_points
echo "thresholds: thr_in missing or of another length"
quit 1
end
let thr_t_up = -1
let thr_t_down = -1
meas tran thr_t_up when thr_out=$&thr_level rise=1
meas tran thr_t_down when thr_out=$&thr_level fall=1
if thr_t_up <= 0
echo "thresholds: the output never rises through $&thr_level"
quit 1
end
if thr_t_down <= 0
echo "thresholds: the output never falls through $&thr_level"
quit 1
end
let thr_up = 0
let thr_down = 0
meas tran thr_up find thr_in at=$&thr_t_up
meas tran thr_down find thr_in at=$&thr_t_down
let trim_trips[trim_index] = (thr_up + thr_down) / 2
let trim_index = trim_index + 1
destroy
end
let trim_count = 0
let trim_count = length(trim_codes)
let trim_trip_count = 0
let trim_trip_count = length(trim_trips)
if trim_count < 5
echo "trim_summary: too few codes"
quit 1
end
if trim_trip_count <> trim_count
echo "trim_summary: trim_trips missing or of another length"
quit 1
end
let trim_at_0 = -1
let trim_at_62 = -1
let trim_at_64 = -1
let trim_at_66 = -1
let trim_at_127 = -1
let trim_index = 0
while trim_index < trim_count
if trim_codes[trim_index] = 0
let trim_at_0 = trim_index
end
if trim_codes[trim_index] = 62
let trim_at_62 = trim_index
end
if trim_codes[trim_index] = 64
let trim_at_64 = trim_index
end
if trim_codes[trim_index] = 66
let trim_at_66 = trim_index
end
if trim_codes[trim_index] = 127
let trim_at_127 = trim_index
end
let trim_index = trim_index + 1
end
if trim_at_0 < 0 or trim_at_62 < 0 or trim_at_64 < 0 or trim_at_66 < 0 or trim_at_127 < 0
echo "trim_summary: codes 0, 62, 64, 66 and 127 are all needed"
quit 1
end
let trim_zero = trim_trips[trim_at_64]
let trim_step_mv = 1000 * (trim_trips[trim_at_62] - trim_trips[trim_at_66]) / 4
let trim_range_low_mv = 1000 * (trim_zero - trim_trips[trim_at_0])
let trim_range_high_mv = 1000 * (trim_zero - trim_trips[trim_at_127])
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_low_mv = $&trim_range_low_mv"
echo "trim_range_high_mv = $&trim_range_high_mv"
alterparam code = 64
alterparam ramp_low = -0.04
alterparam ramp_high = 0.04
alterparam ramp_time = 40u
reset
tran 10n 80u
let thr_in = v(inps) - v(cm)
let thr_out = v(out)
let thr_points = 0
let thr_points = length(thr_out)
let thr_in_points = 0
let thr_in_points = length(thr_in)
if thr_points < 3
echo "thresholds: no thr_out vector in plot $curplot"
quit 1
end
if thr_in_points <> thr_points
echo "thresholds: thr_in missing or of another length"
quit 1
end
let thr_t_up = -1
let thr_t_down = -1
meas tran thr_t_up when thr_out=$&thr_level rise=1
meas tran thr_t_down when thr_out=$&thr_level fall=1
if thr_t_up <= 0
echo "thresholds: the output never rises through $&thr_level"
quit 1
end
if thr_t_down <= 0
echo "thresholds: the output never falls through $&thr_level"
quit 1
end
let thr_up = 0
let thr_down = 0
meas tran thr_up find thr_in at=$&thr_t_up
meas tran thr_down find thr_in at=$&thr_t_down
let hysteresis_off_mv = 1000 * (thr_up - thr_down)
echo "hysteresis_off_mv = $&hysteresis_off_mv"
destroy
alterparam hyst = 1
reset
tran 10n 80u
let thr_in = v(inps) - v(cm)
let thr_out = v(out)
let thr_points = 0
let thr_points = length(thr_out)
let thr_in_points = 0
let thr_in_points = length(thr_in)
if thr_points < 3
echo "thresholds: no thr_out vector in plot $curplot"
quit 1
end
if thr_in_points <> thr_points
echo "thresholds: thr_in missing or of another length"
quit 1
end
let thr_t_up = -1
let thr_t_down = -1
meas tran thr_t_up when thr_out=$&thr_level rise=1
meas tran thr_t_down when thr_out=$&thr_level fall=1
if thr_t_up <= 0
echo "thresholds: the output never rises through $&thr_level"
quit 1
end
if thr_t_down <= 0
echo "thresholds: the output never falls through $&thr_level"
quit 1
end
let thr_up = 0
let thr_down = 0
meas tran thr_up find thr_in at=$&thr_t_up
meas tran thr_down find thr_in at=$&thr_t_down
let hysteresis_mv = 1000 * (thr_up - thr_down)
echo "hysteresis_mv = $&hysteresis_mv"
let step_low = thr_down - 0.01
let step_rise = thr_up - thr_down + 0.02
alterparam ramp_low = 0
alterparam ramp_high = 0
alterparam step_base = $&step_low
alterparam step_size = $&step_rise
let step_middle = step_low + step_rise / 2
set step_middle = $&step_middle
destroy
reset
tran 0.2n 2.5u
let dly_in = v(inps) - v(cm)
let dly_out = v(out)
let dly_in_level = $step_middle
let dly_out_level = logic_level / 2
let dly_points = 0
let dly_points = length(dly_out)
let dly_in_points = 0
let dly_in_points = length(dly_in)
if dly_points < 3
echo "edge_delay: no dly_out vector in plot $curplot"
quit 1
end
if dly_in_points <> dly_points
echo "edge_delay: dly_in missing or of another length"
quit 1
end
let dly_t_in_rise = -1
let dly_t_in_fall = -1
meas tran dly_t_in_rise when dly_in=$&dly_in_level rise=1
meas tran dly_t_in_fall when dly_in=$&dly_in_level fall=1
if dly_t_in_rise <= 0
echo "edge_delay: no rising input edge"
quit 1
end
if dly_t_in_fall <= 0
echo "edge_delay: no falling input edge"
quit 1
end
let dly_t_out_rise = -1
let dly_t_out_fall = -1
meas tran dly_t_out_rise when dly_out=$&dly_out_level rise=1 from=$&dly_t_in_rise
meas tran dly_t_out_fall when dly_out=$&dly_out_level fall=1 from=$&dly_t_in_fall
if dly_t_out_rise <= 0
echo "edge_delay: the output does not rise after the input"
quit 1
end
if dly_t_out_fall <= 0
echo "edge_delay: the output does not fall after the input"
quit 1
end
let dly_rise = dly_t_out_rise - dly_t_in_rise
let dly_fall = dly_t_out_fall - dly_t_in_fall
let dly_worst = dly_rise
if dly_fall > dly_rise
let dly_worst = dly_fall
end
let delay_ns = dly_worst * 1e9
echo "delay_ns = $&delay_ns"
let supply = -(i(vdd5) + i(vdd18))
meas tran supply_high avg supply from=1.1u to=1.3u
meas tran supply_low avg supply from=2.2u to=2.4u
let supply_ua = 1e6 * supply_high
if supply_low > supply_high
let supply_ua = 1e6 * supply_low
end
echo "supply_ua = $&supply_ua"
.endc
.end
