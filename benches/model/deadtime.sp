* dead time at the power gates of one bridge side, load current in each direction

* SUPPLIES
* The run starts from zero with the coil currents set, and the supplies rise over
* 20 ns. Stepping every node from zero to full supply at once costs several
* times the Newton iterations of the rest of the run.
vdd5 vdd5 0 pwl(0 0 20n {vdd})
vdd18 vdd18 0 pwl(0 0 20n {vdd_logic})
vss vss 0 0

* PWM AND ENABLE, 1.8 V THROUGH 1 KOHM
* The bridge is enabled with PWM low, so LS turns on first. PWM then rises
* (LS off, HS on) and falls 0.25 us later (HS off, LS on). The short phases
* keep the coil current within 0.04 A of its start.
vpwm pwm_src 0 pwl(0 0 0.2u 0 0.202u {vdd_logic} 0.45u {vdd_logic} 0.452u 0)
ven en_src 0 pwl(0 0 0.05u 0 0.052u {vdd_logic})
rpwm_out pwm_src pwm_out 1k
rpwm_in pwm_src pwm_in 1k
ren_out en_src en_out 1k
ren_in en_src en_in 1k

* SIDE WITH CURRENT OUT OF THE BRIDGE
xdead_out vdd18 vss pwm_out en_out hs_on_out ls_on_out deadtime_gen
xshift_hs_out vdd5 vdd18 vss hs_on_out hs_hv_out hs_hvb_out level_shifter
xshift_ls_out vdd5 vdd18 vss ls_on_out ls_hv_out ls_hvb_out level_shifter
xdrive_hs_out vdd5 vss hs_hv_out gp_out gate_driver_hs
xdrive_ls_out vdd5 vss ls_hv_out gn_out gate_driver_ls
xbridge_out vdd5 vss gp_out gn_out out_out drain_out drain_out half_bridge
cw_hs_on_out hs_on_out vss 10f
cw_ls_on_out ls_on_out vss 10f
cw_hs_hv_out hs_hv_out vss 20f
cw_ls_hv_out ls_hv_out vss 20f

* SIDE WITH CURRENT INTO THE BRIDGE
xdead_in vdd18 vss pwm_in en_in hs_on_in ls_on_in deadtime_gen
xshift_hs_in vdd5 vdd18 vss hs_on_in hs_hv_in hs_hvb_in level_shifter
xshift_ls_in vdd5 vdd18 vss ls_on_in ls_hv_in ls_hvb_in level_shifter
xdrive_hs_in vdd5 vss hs_hv_in gp_in gate_driver_hs
xdrive_ls_in vdd5 vss ls_hv_in gn_in gate_driver_ls
xbridge_in vdd5 vss gp_in gn_in out_in drain_in drain_in half_bridge
cw_hs_on_in hs_on_in vss 10f
cw_ls_on_in ls_on_in vss 10f
cw_hs_hv_in hs_hv_in vss 20f
cw_ls_hv_in ls_hv_in vss 20f

* BENCH LOAD
* One side of the bench load each. The sense FET drain is tied to its own Kelvin
* tap, so it carries no current. The load capacitors start at VDD5/2, and the far
* end of the 8 ohm sits 2 V below or above, so each coil starts with the 0.25 A
* that the far end draws and the run begins in its steady state.
lcoil_out out_out coil_out 22u ic=0.25
rcoil_out coil_out load_out 0.1
rpar_out out_out load_out 1k
cload_out load_out vss 1u
vfar_out far_out 0 {vdd/2 - 2}
rload_out load_out far_out 8
lcoil_in out_in coil_in 22u ic=-0.25
rcoil_in coil_in load_in 0.1
rpar_in out_in load_in 1k
cload_in load_in vss 1u
vfar_in far_in 0 {vdd/2 + 2}
rload_in load_in far_in 8
.ic v(load_out)={vdd/2} v(load_in)={vdd/2}

.save v(vdd5) v(gp_out) v(gn_out) v(gp_in) v(gn_in) i(lcoil_out) i(lcoil_in)
.control

* A 0.25 ns maximum step, as in the deadtime bench, gives every dead time within
* 0.1 ns of a 0.1 ns step.
tran 0.1n 0.55u 0 0.25n uic

* CURRENT DIRECTION HELD
let current_low = 0
let current_high = 0
meas tran current_low min i(lcoil_out) from=0.15u to=0.55u
meas tran current_high max i(lcoil_in) from=0.15u to=0.55u
if current_low < 0.1 or current_high > -0.1
  echo "deadtime: a coil current came within 0.1 A of reversing"
  quit 1
end

* EDGES
* LS is on at dt_from, so of each side's two edges the first is HS turn-on and
* the second, left in dt_ns, LS turn-on.
let dt_swing = v(vdd5)[length(time) - 1]
let dt_from = 0.15u
let dt_edges = 1
let dead_hs = vector(2)
let dead_ls = vector(2)
let side = 0
foreach direction out in
  let dt_hs = v(vdd5) - v(gp_$direction)
  let dt_ls = v(gn_$direction)
  .include $ROOT/benches/measure/dead_time.inc
  if dt_hs_leaves = 1
    echo "deadtime: HS was on at the start of the $direction side's edges"
    quit 1
  end
  let dead_ls[side] = dt_ns
  let dead_hs[side] = dt_min + dt_max - dt_ns
  let side = side + 1
end
let dead_hs_ns = mean(dead_hs)
let dead_ls_ns = mean(dead_ls)
echo "dead_hs_ns = $&dead_hs_ns"
echo "dead_ls_ns = $&dead_ls_ns"
.endc
.end
