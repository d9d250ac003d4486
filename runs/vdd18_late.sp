denbtl recorded run: VDD18 rising 20 us after VDD5

.include $ROOT/benches/harness/channel.inc

* VDD5 ramps from 0 in 5 us, VDD18 from 20 us. Every switch must stay off meanwhile.
* The harness supplies are DC, so both are turned into ramps below.
.param ramp5={vdd} ramp18={vdd_logic}
.csparam ramp5={vdd}
.csparam ramp18={vdd_logic}
vrst rst_src 0 pwl(0 0 25u 0 25.002u {vdd_logic})
vcal cal_src 0 0
vcm_in cm_in 0 1.5
einp inp_src cm_in cm_in cm_in 0
einn inn_src cm_in cm_in cm_in 0

.save i(vdd5) v(vdd5) v(xdut.xside_a.gp) v(xdut.xside_a.gn) v(xdut.xside_b.gp) v(xdut.xside_b.gn) i(lcoil_p) i(lcoil_n)
.control
alter @vdd5[pwl] = [ 0 0 5u $&ramp5 ]
alter @vdd18[pwl] = [ 0 0 20u 0 21u $&ramp18 ]
tran 5n 40u 0 50n uic
let gate_a = v(vdd5) - v(xdut.xside_a.gp)
let gate_b = v(vdd5) - v(xdut.xside_b.gp)
meas tran hs_a_max max gate_a from=1u to=21u
meas tran hs_b_max max gate_b from=1u to=21u
meas tran ls_a_max max v(xdut.xside_a.gn) from=1u to=21u
meas tran ls_b_max max v(xdut.xside_b.gn) from=1u to=21u
meas tran supply_peak min i(vdd5) from=1u to=21u
let supply_peak_ma = -1e3 * supply_peak
echo "supply_peak_ma = $&supply_peak_ma"
.endc
.end
