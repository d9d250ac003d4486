common-mode ring with no n coil vector
* expect: fail
vdd5 vdd5 0 5
lcoil_p vdd5 cp 22u
cload_p cp 0 1u
.ic v(cp)=0
.control
tran 5n 40u 0 5n uic
let cr_from = 10u
let cr_to = 38.57143u
let cr_period = 2.857143u
let cr_il_p = i(lcoil_p)
.include $ROOT/benches/measure/cm_ring.inc
let cm_amp_ma = 1e3 * cr_amp
echo "cm_amp_ma = $&cm_amp_ma"
.endc
.end
