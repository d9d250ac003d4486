energy balance with no n coil vector
* expect: fail
vdd5 vdd5 0 5
vdd18 vdd18 0 1.8
rload vdd5 0 1k
r18 vdd18 0 1.8k
lcoil_p vdd5 cp 22u
cload_p cp 0 1u
.ic v(cp)=0
.control
tran 5n 40u 0 5n uic
let ew_period = 2.857143u
let ew_inductance = 22u
let ew_capacitance = 1u
let ew_p5 = -v(vdd5) * i(vdd5)
let ew_p18 = -v(vdd18) * i(vdd18)
let ew_il_p = i(lcoil_p)
let ew_vc_p = v(cp)
let ew_vc_n = v(cp)
let ew_from = 10u
let ew_to = 38.57143u
.include $ROOT/benches/measure/energy_window.inc
let net5_mw = 1e3 * ew_net5
echo "net5_mw = $&net5_mw"
.endc
.end
