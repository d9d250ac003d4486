* OFFSETS IN RUN AND CALIBRATION TIME
* Set period, release_trimmed (the trimmed pass's reset release) and
* with_untrimmed (1 or 0) before the include, and release_untrimmed with
* with_untrimmed = 1. Each offset is the mean differential load voltage over 20
* PWM periods in Run, from 8 periods after that pass's input short opens, and
* is printed as a magnitude. In the trimmed pass the mean over the 4 periods
* before the short opens is printed beside it, signed, and the longest step
* across a comparator edge is printed for every window. The untrimmed pass,
* when there is one, must end before the trimmed pass's reset.
let vload_points = 0
let vload = v(outp_load) - v(outn_load)
let vload_points = length(vload)
if vload_points < 3
  echo "channel_offset: no load voltage in plot $curplot"
  quit 1
end
let vdd18_level = 0
meas tran vdd18_level find v(vdd18) at=10u
let half_logic = 0.5 * vdd18_level
let bs_period = period
let bs_level = half_logic
let bs_enable = v(xdut.bridge_en)
let bs_tri = v(xdut.tri)
let bs_vcm = v(xdut.vcm)
let cr_period = period
let cr_il_p = i(lcoil_p)
let cr_il_n = i(lcoil_n)
let ro_period = period
let ro_level = half_logic
let ro_short = v(xdut.in_short)
let ro_load = vload
let ro_a = v(xdut.pwm_a)
let ro_b = v(xdut.pwm_b)

* PASS 1, UNTRIMMED
let step_untrimmed = 0
if with_untrimmed > 0
  let bs_after = release_untrimmed
  .include $ROOT/benches/measure/bridge_start.inc
  let tri_mid_error_untrimmed_mv = 1e3 * bs_mid_error
  let ro_after = release_untrimmed
  let ro_with_before = 0
  .include $ROOT/benches/measure/run_offset.inc
  if ro_run_to > release_trimmed - 1u
    echo "channel_offset: the untrimmed window runs into the second reset"
    quit 1
  end
  let offset_before = ro_run
  let step_untrimmed = ro_step_run
  let cr_from = ro_run_from
  let cr_to = ro_run_to
  .include $ROOT/benches/measure/cm_ring.inc
  let cm_ring_untrimmed_ma = 1e3 * cr_amp
end

* PASS 2, TRIMMED
let bs_after = release_trimmed
.include $ROOT/benches/measure/bridge_start.inc
let tri_mid_error_trimmed_mv = 1e3 * bs_mid_error
let ro_after = release_trimmed
let ro_with_before = 1
.include $ROOT/benches/measure/run_offset.inc
let offset_after = ro_run
let before_release_trimmed = ro_before
let step_before_trimmed = ro_step_before
let step_run_trimmed = ro_step_run
let step_trimmed = ro_step_before
if ro_step_run > step_trimmed
  let step_trimmed = ro_step_run
end
let window_to = ro_run_to
let cr_from = ro_run_from
let cr_to = ro_run_to
.include $ROOT/benches/measure/cm_ring.inc
let cm_ring_trimmed_ma = 1e3 * cr_amp

let done_at = -1
meas tran done_at when v(cal_done)=$&half_logic rise=1 td=$&release_trimmed
if done_at < release_trimmed
  echo "channel_offset: cal_done never rose after the second reset"
  quit 1
end
let fault_max = 0
meas tran fault_max max v(fault) from=5u to=$&window_to
if fault_max > half_logic
  echo "channel_offset: the overcurrent latch tripped during the run"
  quit 1
end

let offset_trimmed_mv = 1e3 * abs(offset_after)
let offset_trimmed_signed_mv = 1e3 * offset_after
let before_release_trimmed_mv = 1e3 * before_release_trimmed
let edge_step_before_trimmed_ns = 1e9 * step_before_trimmed
let edge_step_run_trimmed_ns = 1e9 * step_run_trimmed
let edge_step_ns = 1e9 * step_trimmed
if step_untrimmed > step_trimmed
  let edge_step_ns = 1e9 * step_untrimmed
end
let calibration_time_us = 1e6 * (done_at - release_trimmed)
if with_untrimmed > 0
  let offset_untrimmed_mv = 1e3 * abs(offset_before)
  let offset_untrimmed_signed_mv = 1e3 * offset_before
  let edge_step_run_untrimmed_ns = 1e9 * step_untrimmed
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "offset_untrimmed_signed_mv = $&offset_untrimmed_signed_mv"
  echo "edge_step_run_untrimmed_ns = $&edge_step_run_untrimmed_ns"
  echo "tri_mid_error_untrimmed_mv = $&tri_mid_error_untrimmed_mv"
  echo "cm_ring_untrimmed_ma = $&cm_ring_untrimmed_ma"
end
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "offset_trimmed_signed_mv = $&offset_trimmed_signed_mv"
echo "before_release_trimmed_mv = $&before_release_trimmed_mv"
echo "edge_step_before_trimmed_ns = $&edge_step_before_trimmed_ns"
echo "edge_step_run_trimmed_ns = $&edge_step_run_trimmed_ns"
echo "edge_step_ns = $&edge_step_ns"
echo "calibration_time_us = $&calibration_time_us"
echo "tri_mid_error_trimmed_mv = $&tri_mid_error_trimmed_mv"
echo "cm_ring_trimmed_ma = $&cm_ring_trimmed_ma"

* TRIM CODES REACHED
let code_a = 0
let code_b = 0
let weight = 64
let code_at = window_to - period
foreach bit 6 5 4 3 2 1 0
  let level_a = 0
  let level_b = 0
  meas tran level_a find v(xdut.ta$bit) at=$&code_at
  meas tran level_b find v(xdut.tb$bit) at=$&code_at
  let code_a = code_a + weight * (level_a gt half_logic)
  let code_b = code_b + weight * (level_b gt half_logic)
  let weight = weight / 2
end
echo "trim_code_a = $&code_a"
echo "trim_code_b = $&code_b"
