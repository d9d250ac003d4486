* EFFICIENCY AT 2 V ACROSS THE LOAD
* Window 3, 10 PWM periods after the input step. Both supplies count.
let vload = v(outp_load) - v(outn_load)
let pload = vload * vload / 8
let psupply = -v(vdd5) * i(vdd5) - v(vdd18) * i(vdd18)
meas tran load_power avg pload from=197.14u to=225.71u
meas tran supply_power avg psupply from=197.14u to=225.71u
meas tran load_volts avg vload from=197.14u to=225.71u
let efficiency_pct = 100 * load_power / supply_power
echo "load_v = $&load_volts"
echo "efficiency_pct = $&efficiency_pct"
