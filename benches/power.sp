denbtl power: idle supply current, DC gain and efficiency at 2 V across the load

.include $ROOT/benches/harness/channel.inc
.include $ROOT/spice/cal_ctrl_cosim.spice

* SEQUENCE
* Reset released at 2 us with cal_en low, so the trims stay at mid code. The
* triangle is released at about 57 us, the bridge starts at 68.6 us and Run
* (input short open) begins at 114.3 us.
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic})
vcal cal_src 0 0

* INPUT, 1.5 V COMMON MODE
* Window 1 has zero input. Window 2 has 0.4 V differential, near the 2 V point.
* Around zero input the coil currents reverse within each period, so the dead
* time's effect, and the gain there, move with the common-mode ring. The step is
* ramped over 10 us so the load's differential mode is barely excited. vstep is
* altered at the end of window 2 to the input that gives 2 V across the load,
* and reaches the inputs through a 2 us RC.
* Below 5 V the control section scales these levels with VDD5.
vcm_in cm_in 0 1.5
vdiff1 dp1 cm_in pwl(0 0 148.57u 0 158.57u 0.4)
vstep dp2_src dp1 0
rstep dp2_src dp2 10k
cstep dp2 dp1 200p
einp inp_src cm_in dp2 cm_in 0.5
einn inn_src cm_in dp2 cm_in -0.5

.save v(outp_load) v(outn_load) v(vdd5) v(vdd18) i(vdd5) i(vdd18) v(cm_in) v(dp2)
+ i(lcoil_p) i(lcoil_n) v(fault) v(xdut.in_short) v(xdut.bridge_en) v(xdut.tri) v(xdut.vcm)
.csparam supply_v = {vdd}

* LOAD VOLTAGE OF WINDOW 3
* 2 V is the efficiency row's point. The efficiency curve of the datasheet
* runs this bench at other levels (make efficiency-sweep).
.param load_level = 2
.csparam load_level_set = {load_level}
.control

* LOW SUPPLY
* Below 5 V the common mode, the 0.4 V step and the 2 V point scale with VDD5.
* Every supply is then judged at the modulation that 2 V gives at 5 V, and the
* common mode stays inside the input range (0.5 V to VDD5 - 1.7 V).
* The sources are altered here, and only below 5 V, because numparam rounds a
* scaled level differently from the literal and moves the 5 V figures.
if supply_v < 5
  let supply_scale = supply_v / 5
  let input_cm = 1.5 * supply_scale
  alter vcm_in dc = $&input_cm
  let ramp = @vdiff1[coeffs]
  let position = vector(length(ramp))
  let is_level = position - 2 * floor(position / 2)
  let ramp = ramp * (1 + (supply_scale - 1) * is_level)
  alter @vdiff1[pwl] = ramp
end

stop when time = 201.43u
tran 5n 258.58u 0 50n uic

* SEQUENCE REACHED
let period = 2.857143u
let vdd18_level = 0
meas tran vdd18_level find v(vdd18) at=100u
let half_logic = 0.5 * vdd18_level
let run_at = -1
meas tran run_at when v(xdut.in_short)=$&half_logic fall=1 td=60u
if run_at < 60u
  echo "power: the input short never opened, so Run was not reached"
  quit 1
end
if run_at > 118u
  echo "power: Run began after the first window"
  quit 1
end
let bs_after = 20u
let bs_period = period
let bs_level = half_logic
let bs_enable = v(xdut.bridge_en)
let bs_tri = v(xdut.tri)
let bs_vcm = v(xdut.vcm)
.include $ROOT/benches/measure/bridge_start.inc
let tri_mid_error_mv = 1e3 * bs_mid_error
echo "tri_mid_error_mv = $&tri_mid_error_mv"

* WINDOWS 1 AND 2, 10 PERIODS EACH
let ew_period = period
let ew_inductance = 22u
let ew_capacitance = 1u
let ew_p5 = -v(vdd5) * i(vdd5)
let ew_p18 = -v(vdd18) * i(vdd18)
let ew_il_p = i(lcoil_p)
let ew_il_n = i(lcoil_n)
let ew_vc_p = v(outp_load)
let ew_vc_n = v(outn_load)
let vload = v(outp_load) - v(outn_load)
let vin = v(dp2) - v(cm_in)

let ew_from = 120u
let ew_to = 148.57u
.include $ROOT/benches/measure/energy_window.inc
let cr_from = ew_from
let cr_to = ew_to
let cr_period = ew_period
let cr_il_p = ew_il_p
let cr_il_n = ew_il_n
.include $ROOT/benches/measure/cm_ring.inc
let idle_vdd5 = 0
let idle_vdd18 = 0
meas tran idle_vdd5 avg v(vdd5) from=$&ew_from to=$&ew_to
meas tran idle_vdd18 avg v(vdd18) from=$&ew_from to=$&ew_to
let supply_current_ma = 1e3 * (ew_net5 / idle_vdd5 + ew_mean18 / idle_vdd18)
let cm_ring_idle_ma = 1e3 * cr_amp
meas tran vload_zero avg vload from=$&ew_from to=$&ew_to
meas tran vin_zero avg vin from=$&ew_from to=$&ew_to
meas tran vdd5_mean avg ew_p5 from=$&ew_from to=$&ew_to
let supply_current_plain_ma = 1e3 * (vdd5_mean / idle_vdd5 + ew_mean18 / idle_vdd18)

meas tran vload_step avg vload from=172.86u to=201.43u
meas tran vin_step avg vin from=172.86u to=201.43u
let gain_vv = (vload_step - vload_zero) / (vin_step - vin_zero)
let load_target = load_level_set
if supply_v < 5
  let load_target = load_level_set * supply_v / 5
end
let step_to_target = (load_target - vload_step) / gain_vv
echo "supply_current_ma = $&supply_current_ma"
echo "supply_current_plain_ma = $&supply_current_plain_ma"
echo "cm_ring_idle_ma = $&cm_ring_idle_ma"
echo "gain_vv = $&gain_vv"

* WINDOW 3, 2 V ACROSS THE LOAD
alter vstep dc = $&step_to_target
resume
let ew_p5 = -v(vdd5) * i(vdd5)
let ew_p18 = -v(vdd18) * i(vdd18)
let ew_il_p = i(lcoil_p)
let ew_il_n = i(lcoil_n)
let ew_vc_p = v(outp_load)
let ew_vc_n = v(outn_load)
let vload = v(outp_load) - v(outn_load)
let pload = vload * vload / 8
let ew_from = 230.0u
let ew_to = 258.57u
.include $ROOT/benches/measure/energy_window.inc
let cr_from = ew_from
let cr_to = ew_to
let cr_period = ew_period
let cr_il_p = ew_il_p
let cr_il_n = ew_il_n
.include $ROOT/benches/measure/cm_ring.inc
meas tran load_power avg pload from=$&ew_from to=$&ew_to
meas tran load_volts avg vload from=$&ew_from to=$&ew_to
let efficiency_pct = 100 * load_power / (ew_net5 + ew_mean18)
let cm_ring_full_ma = 1e3 * cr_amp
echo "load_v = $&load_volts"
echo "cm_ring_full_ma = $&cm_ring_full_ma"
echo "efficiency_pct = $&efficiency_pct"

* RUN COST
rusage traniter accept trantime

* NO FAULT THROUGH THE RUN
let fault_max = 0
meas tran fault_max max v(fault) from=5u to=258.57u
if fault_max > half_logic
  echo "power: the overcurrent latch tripped during the run"
  quit 1
end
.endc
.end
