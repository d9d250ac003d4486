* IDLE CURRENT AND DC GAIN
* Window 1 (zero input) and window 2 (0.1 V differential), 10 PWM periods each.
let vload = v(outp_load) - v(outn_load)
let isupply = -i(vdd5) - i(vdd18)
let vin = v(dp2) - v(cm_in)
meas tran idle_current avg isupply from=100u to=128.57u
meas tran vload_zero avg vload from=100u to=128.57u
meas tran vin_zero avg vin from=100u to=128.57u
meas tran vload_step avg vload from=148.57u to=177.14u
meas tran vin_step avg vin from=148.57u to=177.14u
let supply_current_ma = idle_current * 1e3
let gain_vv = (vload_step - vload_zero) / (vin_step - vin_zero)
let step_to_2v = vin_zero + (2 - vload_zero) / gain_vv - vin_step
echo "supply_current_ma = $&supply_current_ma"
echo "gain_vv = $&gain_vv"
