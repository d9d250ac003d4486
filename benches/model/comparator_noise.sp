* pwm_comparator input-referred noise on its threshold

* SUPPLIES AND BIAS
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
iibias vdd5 ibias 10u
iiocp vdd5 iocp 10u
xbias vdd5 0 ibias iocp vcm ib_pre ib_tri ib_cmpa ib_cmpb iref_a iref_b bias_gen

* OPERATING POINT ON THE THRESHOLD
* The DC path from the output back to inp holds the output at mid level, so the
* operating point sits on the threshold with every stage linear. The 1e12 H
* inductor opens that path above 1 uHz, and the 1 F capacitor to VCM then holds
* the source side of the input at VCM, as inm is, so bias_gen's VCM noise stays
* common mode. Bench resistors make no noise.
vmid mid 0 {vdd_logic/2}
eservo servo vcm mid out 1
lservo servo servo_hold 1e12
cservo servo_hold vcm 1
vnoise servo_hold drive dc 0 ac 1
rinp drive inp 1k noisy=0
rinm vcm inm 1k noisy=0

* TRIM CODE 64, HYSTERESIS OFF
vtrim_high trim_high 0 {vdd_logic}
rtrim6 trim_high trim6 1k noisy=0
rhyst 0 hyst_en 1k noisy=0
xcmp vdd5 vdd18 0 inp inm out ib_cmpa hyst_en trim6 0 0 0 0 0 0 pwm_comparator

* LOAD
xdead vdd18 0 out 0 hs_on ls_on deadtime_gen
cw_out out 0 40f
cw_hs_on hs_on 0 10f
cw_ls_on ls_on 0 10f

.csparam logic_level = {vdd_logic}
.control
set sqrnoise

* THRESHOLD REACHED
op
let out_error = v(out) - logic_level / 2
if abs(out_error) > 0.1
  echo "comparator_noise: the output is $&out_error V from mid level, off the threshold"
  quit 1
end

* NOISE, 20 HZ TO 20 KHZ
* On the threshold no nfet in the signal path is fully on, so the kit's negative
* thermal noise of such a switch does not enter the total.
noise v(out) vnoise dec 20 20 20k 1
let noise_total = -1
let noise_total = inoise_total
if noise_total > 0
  let cmp_noise_vrms = sqrt(noise_total)
  echo "cmp_noise_vrms = $&cmp_noise_vrms"
else
  echo "comparator_noise: no positive noise total"
  quit 1
end
.endc
.end
