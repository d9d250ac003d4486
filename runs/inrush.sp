denbtl recorded run: inrush from 0 V with full-scale input at start

.include $ROOT/benches/harness/channel.inc
.include $ROOT/spice/cal_ctrl_cosim.spice

* SEQUENCE
* Reset released at 2 us with cal_en high. The bridge starts at about 68.6 us in
* Soft start, and Run (input short open) begins at about 114.3 us.
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic})
vcal cal_src 0 {vdd_logic}

* LOAD CAPACITORS FROM 0 V
* This .ic comes after the harness, so it replaces the harness start at VDD5/2.
.ic v(outp_load)=0 v(outn_load)=0

* FULL-SCALE INPUT FROM THE START
* 0.63 V differential, held as DC, on a 1.5 V common mode
vcm_in cm_in 0 1.5
vinp inp_src cm_in 0.315
vinn inn_src cm_in -0.315

.save i(lcoil_p) i(lcoil_n) v(outp_load) v(outn_load) v(vdd18) v(fault) v(cal_done)
+ v(xdut.in_short) v(xdut.bridge_en)
+ v(xdut.ta6) v(xdut.ta5) v(xdut.ta4) v(xdut.ta3) v(xdut.ta2) v(xdut.ta1) v(xdut.ta0)
+ v(xdut.tb6) v(xdut.tb5) v(xdut.tb4) v(xdut.tb3) v(xdut.tb2) v(xdut.tb1) v(xdut.tb0)
.control
tran 5n 150u 0 50n uic
write inrush.raw

* START FROM 0 V
let vdd18_level = 0
meas tran vdd18_level find v(vdd18) at=10u
let half_logic = 0.5 * vdd18_level
let load_start = 1
meas tran load_start max v(outp_load) from=0 to=100n
let load_start_n = 1
meas tran load_start_n max v(outn_load) from=0 to=100n
if load_start_n > load_start
  let load_start = load_start_n
end
echo "load_start_v = $&load_start"
if load_start > 0.05
  echo "inrush: the load capacitors did not start at 0 V"
  quit 1
end

* PEAK COIL CURRENT
let peak_p = 0
let low_p = 0
let peak_n = 0
let low_n = 0
meas tran peak_p max i(lcoil_p)
meas tran low_p min i(lcoil_p)
meas tran peak_n max i(lcoil_n)
meas tran low_n min i(lcoil_n)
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
echo "peak_coil_a = $&peak_coil_a"

* NO TRIP
let fault_max = 1
meas tran fault_max max v(fault) from=5u to=150u
echo "fault_max_v = $&fault_max"

* TRIM CODES
let done_at = -1
meas tran done_at when v(cal_done)=$&half_logic rise=1 td=10u
if done_at < 10u
  echo "inrush: the calibration never finished"
  quit 1
end
let read_at = done_at + 1u
let trim_code_a = 0
let trim_code_b = 0
let bits_read = 0
foreach bit 6 5 4 3 2 1 0
  let level = -1
  meas tran level find v(xdut.ta$bit) at=$&read_at
  let bits_read = bits_read + (level gt -0.5)
  let trim_code_a = trim_code_a + (level gt half_logic) * 2^$bit
  let level = -1
  meas tran level find v(xdut.tb$bit) at=$&read_at
  let bits_read = bits_read + (level gt -0.5)
  let trim_code_b = trim_code_b + (level gt half_logic) * 2^$bit
end
if bits_read < 14
  echo "inrush: a trim bit could not be read"
  quit 1
end
echo "trim_code_a = $&trim_code_a"
echo "trim_code_b = $&trim_code_b"

* SEQUENCE REACHED
let bridge_at = -1
meas tran bridge_at when v(xdut.bridge_en)=$&half_logic rise=1 td=$&done_at
let run_at = -1
meas tran run_at when v(xdut.in_short)=$&half_logic fall=1 td=$&done_at
let bridge_at_us = 1e6 * bridge_at
let run_at_us = 1e6 * run_at
echo "bridge_at_us = $&bridge_at_us"
echo "run_at_us = $&run_at_us"
if bridge_at < done_at
  echo "inrush: the bridge never started"
  quit 1
end
if run_at < bridge_at
  echo "inrush: the input short never opened, so Run was not reached"
  quit 1
end
if run_at > 130u
  echo "inrush: Run began less than 20 us before the end of the run"
  quit 1
end

* LOAD VOLTAGES
let vload_cm = 0.5 * (v(outp_load) + v(outn_load))
let vload_diff = v(outp_load) - v(outn_load)
let load_cm_peak_v = 0
let load_diff_end_v = 0
meas tran load_cm_peak_v max vload_cm from=$&bridge_at to=$&run_at
meas tran load_diff_end_v avg vload_diff from=140u to=150u
echo "load_cm_peak_v = $&load_cm_peak_v"
echo "load_diff_end_v = $&load_diff_end_v"

rusage traniter accept trantime

* CRITERIA
if fault_max > half_logic
  echo "inrush: the overcurrent latch tripped"
  quit 1
end
if peak_coil_a > 1.0
  echo "inrush: the coil current reached the lowest trip level of 1.0 A"
  quit 1
end
.endc
.end
