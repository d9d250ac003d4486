energy balance with a window past the end of the run
* expect: fail
* A 1 kohm load takes 25 mW from 5 V. The p coil and capacitor, from 0 V, swap
* about 6 W peak with the supply at 34 kHz and lose nothing. The n side is at rest.
vdd5 vdd5 0 5
vdd18 vdd18 0 1.8
rload vdd5 0 1k
r18 vdd18 0 1.8k
lcoil_p vdd5 cp 22u
cload_p cp 0 1u
lcoil_n vdd5 cn 22u
cload_n cn 0 1u
.ic v(cp)=0 v(cn)=5
.control
tran 5n 40u 0 5n uic
let ew_period = 2.857143u
let ew_inductance = 22u
let ew_capacitance = 1u
let ew_p5 = -v(vdd5) * i(vdd5)
let ew_p18 = -v(vdd18) * i(vdd18)
let ew_il_p = i(lcoil_p)
let ew_il_n = i(lcoil_n)
let ew_vc_p = v(cp)
let ew_vc_n = v(cn)
let ew_from = 10u
let ew_to = 48.57143u
.include $ROOT/benches/measure/energy_window.inc
let net5_mw = 1e3 * ew_net5
let mean18_mw = 1e3 * ew_mean18
let cm_amp_ma = 1e3 * ew_cm_amp
echo "net5_mw = $&net5_mw"
echo "mean18_mw = $&mean18_mw"
echo "cm_amp_ma = $&cm_amp_ma"
.endc
.end
