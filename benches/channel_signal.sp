denbtl channel: trimmed offset with a signal present during calibration, and a known small input

.include $ROOT/benches/harness/channel.inc
.include $ROOT/spice/cal_ctrl_cosim.spice
.include $ROOT/benches/harness/edge_grid.inc

* SEQUENCE
* Pass 1 trims with no signal and is reset at 63 us, before its bridge starts.
* Pass 2 is released 22 periods after pass 1, with 0.3 V differential at the
* pins through its calibration and soft start. The signal is removed at 160 us,
* before the input short opens at 177.1 us. With known_answer set, the run goes
* on in Run with the input stepped to 2 mV at 257.5 us and to 20 mV at
* 340.5 us, each over 2 us. CI runs the signal case alone (`make known-answer`
* runs both).
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic} 63u {vdd_logic} 63.002u 0 64.857u 0 64.859u {vdd_logic})
vcal cal_src 0 {vdd_logic}

* EDGE GRID FROM 3 PERIODS BEFORE EACH WINDOW
vgrid grid_en 0 pwl(0 0 157.1u 0 157.11u {vdd_logic} 177.2u {vdd_logic} 177.21u 0
+ 191.4u 0 191.41u {vdd_logic} 257.2u {vdd_logic} 257.21u 0 274.2u 0 274.21u {vdd_logic}
+ 340.1u {vdd_logic} 340.11u 0 359.9u 0 359.91u {vdd_logic})

* INPUT, 1.5 V COMMON MODE
.param in_cm = 1.5
.param known_answer = 0
.csparam known_answer_run = {known_answer}
.param small_input = 2m
.param large_input = 20m
vcm_in cm_in 0 {in_cm}
vdiff dp cm_in pwl(0 0 63.5u 0 63.6u 0.3 160u 0.3 160.1u 0 257.5u 0 259.5u {small_input}
+ 340.5u {small_input} 342.5u {large_input})
einp inp_src cm_in dp cm_in 0.5
einn inn_src cm_in dp cm_in -0.5

.save v(outp_load) v(outn_load) v(cal_done) v(fault) v(vdd18) v(xdut.in_short)
+ v(xdut.pwm_a) v(xdut.pwm_b) v(inp) v(inn)
+ v(xdut.ta6) v(xdut.ta5) v(xdut.ta4) v(xdut.ta3) v(xdut.ta2) v(xdut.ta1) v(xdut.ta0)
+ v(xdut.tb6) v(xdut.tb5) v(xdut.tb4) v(xdut.tb3) v(xdut.tb2) v(xdut.tb1) v(xdut.tb0)
.control
let stop_time = 258u
if known_answer_run > 0.5
  let stop_time = 426u
end
tran 5n $&stop_time 0 50n uic
let period = 2.857143u
let release_plain = 2u
let release_signal = 64.857u
let code_plain_at = 62u
let vdd18_level = 0
meas tran vdd18_level find v(vdd18) at=10u
let half_logic = 0.5 * vdd18_level

* CALIBRATION IN BOTH PASSES
let done_plain = -1
let done_signal = -1
meas tran done_plain when v(cal_done)=$&half_logic rise=1 td=$&release_plain
meas tran done_signal when v(cal_done)=$&half_logic rise=1 td=$&release_signal
if done_plain < release_plain or done_plain > code_plain_at
  echo "channel_signal: the first calibration did not end before its codes were read"
  quit 1
end
if done_signal < release_signal or done_signal > 160u
  echo "channel_signal: the calibration did not end while the signal was present"
  quit 1
end

* OFFSET IN RUN, SIGNAL REMOVED
let vload = v(outp_load) - v(outn_load)
let ro_after = release_signal
let ro_with_before = 1
let ro_period = period
let ro_level = half_logic
let ro_short = v(xdut.in_short)
let ro_load = vload
let ro_a = v(xdut.pwm_a)
let ro_b = v(xdut.pwm_b)
.include $ROOT/benches/measure/run_offset.inc
if ro_run_to > 257.5u
  echo "channel_signal: the offset window runs into the small input"
  quit 1
end
let fault_max = 0
meas tran fault_max max v(fault) from=5u to=$&stop_time
if fault_max > half_logic
  echo "channel_signal: the overcurrent latch tripped"
  quit 1
end
let offset_signal_mv = 1e3 * abs(ro_run)
let offset_signal_signed_mv = 1e3 * ro_run
let before_release_mv = 1e3 * ro_before
let edge_step_ns = 1e9 * ro_step_run
if ro_step_before > ro_step_run
  let edge_step_ns = 1e9 * ro_step_before
end

* KNOWN SMALL INPUT
if known_answer_run > 0.5
  let ss_period = period
  let ss_input = v(inp) - v(inn)
  let ss_load = vload
  let ss_zero_from = ro_run_from
  let ss_small_from = ro_run_at + 37 * period
  let ss_large_from = ro_run_at + 67 * period
  if ss_small_from < 259.5u + 8 * period
    echo "channel_signal: the small-input window starts before the input has settled"
    quit 1
  end
  if ss_large_from < 342.5u + 8 * period
    echo "channel_signal: the large-input window starts before the input has settled"
    quit 1
  end
  .include $ROOT/benches/measure/small_signal.inc
  let small_signal_gain_vv = ss_gain
  let small_input_mv = 1e3 * ss_small
  let known_answer_error_mv = 1e3 * abs(ss_error)
  let known_answer_signed_mv = 1e3 * ss_error
  if 1e9 * ss_step > edge_step_ns
    let edge_step_ns = 1e9 * ss_step
  end
  echo "small_input_mv = $&small_input_mv"
  echo "small_signal_gain_vv = $&small_signal_gain_vv"
  echo "known_answer_error_mv = $&known_answer_error_mv"
  echo "known_answer_signed_mv = $&known_answer_signed_mv"
end
echo "offset_signal_mv = $&offset_signal_mv"
echo "offset_signal_signed_mv = $&offset_signal_signed_mv"
echo "before_release_mv = $&before_release_mv"
echo "edge_step_ns = $&edge_step_ns"

* TRIM CODES WITH AND WITHOUT THE SIGNAL
let code_signal_at = ro_run_to
let code_change = 0
foreach side a b
  let code_plain = 0
  let code_signal = 0
  let weight = 64
  foreach bit 6 5 4 3 2 1 0
    let level_plain = 0
    let level_signal = 0
    meas tran level_plain find v(xdut.t$side$bit) at=$&code_plain_at
    meas tran level_signal find v(xdut.t$side$bit) at=$&code_signal_at
    let code_plain = code_plain + weight * (level_plain gt half_logic)
    let code_signal = code_signal + weight * (level_signal gt half_logic)
    let weight = weight / 2
  end
  let code_change = code_change + abs(code_signal - code_plain)
  echo "trim_code_$side = $&code_signal"
  echo "trim_code_plain_$side = $&code_plain"
end
echo "trim_code_change = $&code_change"
rusage traniter accept trantime
.endc
.end
