denbtl recorded run: reset asserted for 1 us during Run, then a second calibration

.include $ROOT/benches/harness/channel.inc
.include $ROOT/spice/cal_ctrl_cosim.spice

* SEQUENCE
* Reset released at 2 us with cal_en high. Calibration ends at about 57.1 us, the
* bridge starts at 68.6 us and Run begins at 114.3 us. Reset is asserted again at
* 125.714 us, on a rising clock edge, where the triangle is at its low peak, and
* released at 126.714 us. The second search decides its first bit at about
* 145.7 us, and Run begins again at about 240.0 us.
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic} 125.714u {vdd_logic} 125.716u 0
+ 126.714u 0 126.716u {vdd_logic})
vcal cal_src 0 {vdd_logic}

* INPUT, 1.5 V COMMON MODE, NO SIGNAL
vcm_in cm_in 0 1.5
vinp inp_src cm_in 0
vinn inn_src cm_in 0

.save v(vdd5) v(vdd18) v(cal_done) v(fault) i(lcoil_p) i(lcoil_n)
+ v(xdut.tri) v(xdut.vcm) v(xdut.tri_hold) v(xdut.in_short) v(xdut.bridge_en)
+ v(xdut.xside_a.gp) v(xdut.xside_a.gn) v(xdut.xside_b.gp) v(xdut.xside_b.gn)
+ v(xdut.ta6) v(xdut.ta5) v(xdut.ta4) v(xdut.ta3) v(xdut.ta2) v(xdut.ta1) v(xdut.ta0)
+ v(xdut.tb6) v(xdut.tb5) v(xdut.tb4) v(xdut.tb3) v(xdut.tb2) v(xdut.tb1) v(xdut.tb0)
.control
tran 5n 262u 0 50n uic
write reset_run.raw

let first_release = 2u
let reset_at = 125.714u
let second_release = 126.714u
let vdd18_level = 0
meas tran vdd18_level find v(vdd18) at=10u
let half_logic = 0.5 * vdd18_level
let tri_error = v(xdut.tri) - v(xdut.vcm)

* FIRST CALIBRATION AND RUN
let done_first = -1
meas tran done_first when v(cal_done)=$&half_logic rise=1 td=$&first_release
let run_first = -1
meas tran run_first when v(xdut.in_short)=$&half_logic fall=1 td=$&first_release
let decide_first = -1
meas tran decide_first when v(xdut.ta5)=$&half_logic rise=1 td=$&first_release
if done_first < first_release
  echo "reset_run: the first calibration never finished"
  quit 1
end
if run_first < done_first
  echo "reset_run: the first Run was never reached"
  quit 1
end
if run_first > reset_at
  echo "reset_run: the first Run began after the second reset"
  quit 1
end
if decide_first < first_release
  echo "reset_run: the first search never set its second trial bit"
  quit 1
end

* RESET DURING RUN
let hold_at = -1
meas tran hold_at when v(xdut.tri_hold)=$&half_logic rise=1 td=$&run_first
if hold_at < reset_at
  echo "reset_run: tri_hold did not rise after the second reset"
  quit 1
end
let tri_at_hold = 0
meas tran tri_at_hold find tri_error at=$&hold_at
let tri_at_hold_mv = 1e3 * tri_at_hold
let hold_delay_ns = 1e9 * (hold_at - reset_at)
echo "tri_at_hold_mv = $&tri_at_hold_mv"
echo "hold_delay_ns = $&hold_delay_ns"

* SECOND CALIBRATION AND RUN
let done_second = -1
meas tran done_second when v(cal_done)=$&half_logic rise=1 td=$&second_release
let run_second = -1
meas tran run_second when v(xdut.in_short)=$&half_logic fall=1 td=$&second_release
let decide_second = -1
meas tran decide_second when v(xdut.ta5)=$&half_logic rise=1 td=$&second_release
let bridge_second = -1
meas tran bridge_second when v(xdut.bridge_en)=$&half_logic rise=1 td=$&second_release
if done_second < second_release
  echo "reset_run: the second calibration never finished"
  quit 1
end
if decide_second < second_release
  echo "reset_run: the second search never set its second trial bit"
  quit 1
end
if bridge_second < done_second
  echo "reset_run: the bridge never started after the second calibration"
  quit 1
end

* TRIANGLE AT THE FIRST SEARCH DECISION
* The decision edge is taken from ta5, whose trial bit is set on the same edge
* that reads bit 6, and the triangle is read 20 ns before it.
let at_first = decide_first - 20n
let at_second = decide_second - 20n
let tri_first = 0
let tri_second = 0
meas tran tri_first find tri_error at=$&at_first
meas tran tri_second find tri_error at=$&at_second
let tri_hold_error_first_mv = 1e3 * abs(tri_first)
let tri_hold_error_mv = 1e3 * abs(tri_second)
echo "tri_hold_error_first_mv = $&tri_hold_error_first_mv"
echo "tri_hold_error_mv = $&tri_hold_error_mv"

* TRIM CODES
let read_first = done_first + 1u
let read_second = done_second + 1u
let trim_code_a_first = 0
let trim_code_b_first = 0
let trim_code_a_second = 0
let trim_code_b_second = 0
let bits_read = 0
foreach bit 6 5 4 3 2 1 0
  let level = -1
  meas tran level find v(xdut.ta$bit) at=$&read_first
  let bits_read = bits_read + (level gt -0.5)
  let trim_code_a_first = trim_code_a_first + (level gt half_logic) * 2^$bit
  let level = -1
  meas tran level find v(xdut.tb$bit) at=$&read_first
  let bits_read = bits_read + (level gt -0.5)
  let trim_code_b_first = trim_code_b_first + (level gt half_logic) * 2^$bit
  let level = -1
  meas tran level find v(xdut.ta$bit) at=$&read_second
  let bits_read = bits_read + (level gt -0.5)
  let trim_code_a_second = trim_code_a_second + (level gt half_logic) * 2^$bit
  let level = -1
  meas tran level find v(xdut.tb$bit) at=$&read_second
  let bits_read = bits_read + (level gt -0.5)
  let trim_code_b_second = trim_code_b_second + (level gt half_logic) * 2^$bit
end
if bits_read < 28
  echo "reset_run: a trim bit could not be read"
  quit 1
end
let trim_change_a = abs(trim_code_a_second - trim_code_a_first)
let trim_change_b = abs(trim_code_b_second - trim_code_b_first)
echo "trim_code_a_first = $&trim_code_a_first"
echo "trim_code_b_first = $&trim_code_b_first"
echo "trim_code_a_second = $&trim_code_a_second"
echo "trim_code_b_second = $&trim_code_b_second"

* SWITCHES OFF FROM RESET TO THE SECOND START
let off_from = reset_at + 300n
let off_to = bridge_second - 100n
let vgs_hs_a = v(vdd5) - v(xdut.xside_a.gp)
let vgs_hs_b = v(vdd5) - v(xdut.xside_b.gp)
let gate_off_max_v = 0
foreach gate vgs_hs_a vgs_hs_b v(xdut.xside_a.gn) v(xdut.xside_b.gn)
  let level = 1e3
  meas tran level max $gate from=$&off_from to=$&off_to
  if level > gate_off_max_v
    let gate_off_max_v = level
  end
end
echo "gate_off_max_v = $&gate_off_max_v"

* COIL CURRENT AND FAULT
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
let fault_max = 1
meas tran fault_max max v(fault) from=5u to=262u
echo "fault_max_v = $&fault_max"
let run_first_us = 1e6 * run_first
let run_second_us = 1e6 * run_second
echo "run_first_us = $&run_first_us"
echo "run_second_us = $&run_second_us"

rusage traniter accept trantime

* CRITERIA
if run_second < bridge_second
  echo "reset_run: Run was not reached after the second calibration"
  quit 1
end
if run_second > 242u
  echo "reset_run: Run began again less than 20 us before the end of the run"
  quit 1
end
if fault_max > half_logic
  echo "reset_run: the overcurrent latch tripped"
  quit 1
end
if gate_off_max_v > 0.7
  echo "reset_run: a switch was on between the reset and the second bridge start"
  quit 1
end
if trim_change_a > 1
  echo "reset_run: the two calibrations of comparator A differ by more than one code"
  quit 1
end
if trim_change_b > 1
  echo "reset_run: the two calibrations of comparator B differ by more than one code"
  quit 1
end
if tri_hold_error_mv > 1
  echo "reset_run: the held triangle was more than one trim step from VCM"
  quit 1
end
.endc
.end
