co-simulated cal_ctrl: time points at the fault latch's input edge
* expect: step_after_edge_ns 0.5 +-0.01
* expect: fault_after_edge_ns 1 +-0.001

* KIT AT TT
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* CONTROLLER
* The path of the .vvp is expanded only in this file, and ngspice keeps the first
* of two models of one name, so the controller's model is given here first.
.param vdd_logic=1.8
.csparam logic_level = {vdd_logic}
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_ctrl.vvp"] delay=1n
.include $ROOT/spice/channel.spice
.include $ROOT/spice/cal_ctrl_cosim.spice
vdd18 vdd18 0 {vdd_logic}
vss vss 0 0
vclk clk 0 0
vrst rst_n 0 pwl(0 0 0.3u 0 0.31u {vdd_logic})
vcal cal_en 0 0
vcmp cmp 0 0
vocp_a ocp_a 0 pwl(0 0 1u 0 3u {vdd_logic})
vocp_b ocp_b 0 0
xctl vdd18 vss clk rst_n cal_en cmp cmp ocp_a ocp_b
+ ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ hyst_en tri_hold in_short bridge_en cal_done fault cal_ctrl_cosim

* STIFF CHARGE
* The charge is exactly quadratic around the ocp_a edge at 1.911 us, so trap
* takes long steps there but a first-order step of more than about 0.2 ns fails
* its error check. Without the time point after the edge, d_cosim cut the step
* that found the fault back to 0.33 ns after the edge, ngspice rejected that
* first-order step and fell behind Icarus (time reversal, for any slope from
* 300 to 1e5).
.param charge_slope=1e3 edge_time=1.911u
bcharge 0 charge i = {charge_slope} * (time - {edge_time})
ccharge charge 0 1n
rcharge charge 0 1T
.ic v(charge)={charge_slope * edge_time * edge_time / 2 / 1n}

.control
set num_threads=1
* as signoff runs the benches
set xtrtol=7
tran 1n 4u 0 20n uic
let t = time
let points = length(t)
let sensed = v(xctl.b_ocp_a)
let bridged = v(xctl.o_fault)
let half = 0.5 * logic_level

* The adc_bridge posts the edge 1 ns after the first point above its threshold.
let edge = -1
let index = 0
while index < points
  if edge < 0
    if sensed[index] > half
      let edge = t[index] + 1n
    end
  end
  let index = index + 1
end
if edge < 0
  echo "cosim_fault_edge: ocp_a never reached the controller"
  quit 1
end

* first point after the edge, start of the fault ramp
let after = -1
let ramp = -1
let index = 1
while index < points
  if after < 0
    if t[index] > edge + 1e-15
      let after = t[index]
    end
  end
  if ramp < 0
    if bridged[index] > 1e-6
      let ramp = t[index - 1]
    end
  end
  let index = index + 1
end
if after < 0
  echo "cosim_fault_edge: no point after the edge"
  quit 1
end
if ramp < 0
  echo "cosim_fault_edge: the fault output never rose"
  quit 1
end

let step_after_edge_ns = (after - edge) * 1e9
let fault_after_edge_ns = (ramp - edge) * 1e9
echo "step_after_edge_ns = $&step_after_edge_ns"
echo "fault_after_edge_ns = $&fault_after_edge_ns"
.endc
.end
