dead time at the power gates, both half-bridges into the bench load

* SUPPLIES
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
vss vss 0 0

* PWM AND ENABLE, 1.8 V THROUGH 1 KOHM
* The bridge starts disabled, so the operating point has no coil current.
.param period = {1/350k}
vpwm_a pwm_a_src 0 pulse(0 {vdd_logic} {0.5u + 0.2*period} 2n 2n {0.6*period} {period})
vpwm_b pwm_b_src 0 pulse(0 {vdd_logic} {0.5u + 0.3*period} 2n 2n {0.4*period} {period})
ven en_src 0 pwl(0 0 0.2u 0 0.205u {vdd_logic})
rpwm_a pwm_a_src pwm_a 1k
rpwm_b pwm_b_src pwm_b 1k
ren en_src en 1k

* OUTPUT STAGE NETLISTS
* signoff uses its own copies of the cells that a configuration lists, so these
* serve only where deadtime_gen is judged alone.
.include $ROOT/build/xschem/level_shifter.spice
.include $ROOT/build/xschem/gate_driver_hs.spice
.include $ROOT/build/xschem/gate_driver_ls.spice
.include $ROOT/build/xschem/half_bridge.spice

* SIDE A
xdt_a vdd18 vss pwm_a en hs_on_a ls_on_a deadtime_gen
xls_hs_a vdd5 vdd18 vss hs_on_a hs_hv_a hs_hvb_a level_shifter
xls_ls_a vdd5 vdd18 vss ls_on_a ls_hv_a ls_hvb_a level_shifter
xdrv_hs_a vdd5 vss hs_hv_a gp_a gate_driver_hs
xdrv_ls_a vdd5 vss ls_hv_a gn_a gate_driver_ls
xhb_a vdd5 vss gp_a gn_a out_a hs_drain_a hs_drain_a half_bridge

* SIDE B
xdt_b vdd18 vss pwm_b en hs_on_b ls_on_b deadtime_gen
xls_hs_b vdd5 vdd18 vss hs_on_b hs_hv_b hs_hvb_b level_shifter
xls_ls_b vdd5 vdd18 vss ls_on_b ls_hv_b ls_hvb_b level_shifter
xdrv_hs_b vdd5 vss hs_hv_b gp_b gate_driver_hs
xdrv_ls_b vdd5 vss ls_hv_b gn_b gate_driver_ls
xhb_b vdd5 vss gp_b gn_b out_b hs_drain_b hs_drain_b half_bridge

* BENCH LOAD
* The sense FET drain is tied to its own Kelvin tap here, so it carries no current.
lcoil_a out_a coil_a 22u
rpar_a out_a coil_a 1k
rser_a coil_a load_a 0.1
ccap_a load_a vss 1u
lcoil_b out_b coil_b 22u
rpar_b out_b coil_b 1k
rser_b coil_b load_b 0.1
ccap_b load_b vss 1u
rload load_a load_b 8

* The load capacitors start at VDD5/2, as in the channel, to skip the common-mode ring-down.
.ic v(load_a)={vdd/2} v(load_b)={vdd/2}

.save v(vdd5) v(gp_a) v(gn_a) v(gp_b) v(gn_b)

* A 0.25 ns maximum step gives every dead time within 0.1 ns of a 0.1 ns step,
* in under half the time. The delay cells' inner edges carry too little charge
* for the step control, so a 1 ns step moves the dead times by 0.7 ns.
.tran 0.1n 10u 0 0.25n
.control
run

let dt_swing = v(vdd5)[0]
let dt_from = 3u
let dt_edges = 2

* SIDE A
let dt_hs = v(vdd5) - v(gp_a)
let dt_ls = v(gn_a)
.include $ROOT/benches/measure/dead_time.inc

* SIDE B
let dt_hs = v(vdd5) - v(gp_b)
let dt_ls = v(gn_b)
.include $ROOT/benches/measure/dead_time.inc
.endc
.end
