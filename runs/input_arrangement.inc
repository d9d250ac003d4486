* POWER BENCH'S FIRST PASS, SHARED BY THE TWO INPUT ARRANGEMENTS
* The including deck sets cm_in, inp_src and inn_src. Reset is released at 2 us
* with cal_en low, window 1 has zero input and window 2 has 0.4 V differential,
* as in the power bench up to its stop at 201.43 us.
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic})
vcal cal_src 0 0

.save v(outp_load) v(outn_load) v(vdd5) v(vdd18) i(vdd5) i(vdd18) v(inp_src) v(inn_src)
+ i(lcoil_p) i(lcoil_n) v(fault) v(xdut.in_short)
.control
tran 5n 201.43u 0 50n uic

* SEQUENCE REACHED
let vdd18_level = 0
meas tran vdd18_level find v(vdd18) at=100u
let half_logic = 0.5 * vdd18_level
let run_at = -1
meas tran run_at when v(xdut.in_short)=$&half_logic fall=1 td=60u
if run_at < 60u
  echo "input arrangement: the input short never opened, so Run was not reached"
  quit 1
end

* WINDOW 1, ZERO INPUT
let ew_period = 2.857143u
let ew_inductance = 22u
let ew_capacitance = 1u
let ew_p5 = -v(vdd5) * i(vdd5)
let ew_p18 = -v(vdd18) * i(vdd18)
let ew_il_p = i(lcoil_p)
let ew_il_n = i(lcoil_n)
let ew_vc_p = v(outp_load)
let ew_vc_n = v(outn_load)
let vload = v(outp_load) - v(outn_load)
let vin = v(inp_src) - v(inn_src)
let ew_from = 120u
let ew_to = 148.57u
.include $ROOT/benches/measure/energy_window.inc
let idle_vdd5 = 0
let idle_vdd18 = 0
meas tran idle_vdd5 avg v(vdd5) from=$&ew_from to=$&ew_to
meas tran idle_vdd18 avg v(vdd18) from=$&ew_from to=$&ew_to
let supply_current_ma = 1e3 * (ew_net5 / idle_vdd5 + ew_mean18 / idle_vdd18)
meas tran vload_zero avg vload from=$&ew_from to=$&ew_to
meas tran vin_zero avg vin from=$&ew_from to=$&ew_to

* WINDOW 2, 0.4 V DIFFERENTIAL
meas tran vload_step avg vload from=172.86u to=201.43u
meas tran vin_step avg vin from=172.86u to=201.43u
let gain_vv = (vload_step - vload_zero) / (vin_step - vin_zero)
echo "supply_current_ma = $&supply_current_ma"
echo "gain_vv = $&gain_vv"

* NO FAULT
let fault_max = 0
meas tran fault_max max v(fault) from=5u to=201.43u
if fault_max > half_logic
  echo "input arrangement: the overcurrent latch tripped during the run"
  quit 1
end

* RUN COST
rusage traniter accept trantime
.endc
