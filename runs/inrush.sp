denbtl recorded run: inrush from 0 V with full-scale input at start

.include $ROOT/benches/harness/channel.inc

* The load capacitors start at 0 V here, not at VDD5/2.
.ic v(outp_load)=0 v(outn_load)=0

vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic})
vcal cal_src 0 {vdd_logic}

* full scale, 0.63 V differential, from the start
vcm_in cm_in 0 1.5
einp inp_src cm_in cm_in cm_in 0.315
einn inn_src cm_in cm_in cm_in -0.315

.save i(lcoil_p) i(lcoil_n) v(fault) v(outp_load) v(outn_load)
.control
tran 5n 180u 0 50n uic
meas tran peak_p max i(lcoil_p)
meas tran low_p min i(lcoil_p)
meas tran peak_n max i(lcoil_n)
meas tran low_n min i(lcoil_n)
meas tran fault_max max v(fault)
let peak_coil_a = abs(peak_p)
if abs(low_p) > peak_coil_a
  let peak_coil_a = abs(low_p)
end
if abs(peak_n) > peak_coil_a
  let peak_coil_a = abs(peak_n)
end
if abs(low_n) > peak_coil_a
  let peak_coil_a = abs(low_n)
end
meas tran load_end avg v(outp_load) from=170u to=180u
echo "peak_coil_a = $&peak_coil_a"
echo "fault_max_v = $&fault_max"
.endc
.end
