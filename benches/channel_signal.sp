denbtl channel: trimmed offset with a signal present during calibration

.include $ROOT/benches/harness/channel.inc

* SEQUENCE
* Reset released at 2 us with cal_en high. A 0.3 V differential input is present
* through the whole calibration and removed at 100 us, before Run at 114.3 us.
* The window of 20 periods starts 4 periods after Run.
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic})
vcal cal_src 0 {vdd_logic}

* INPUT, 1.5 V COMMON MODE
vcm_in cm_in 0 1.5
vdiff dp cm_in pwl(0 0.3 100u 0.3 100.1u 0)
einp inp_src cm_in dp cm_in 0.5
einn inn_src cm_in dp cm_in -0.5

.save v(outp_load) v(outn_load) v(cal_done) v(fault) v(vdd18) v(xdut.in_short)
.control
tran 5n 186u 0 50n uic
let period = 2.857143u
let vdd18_level = 0
meas tran vdd18_level find v(vdd18) at=10u
let half_logic = 0.5 * vdd18_level

let run_at = -1
meas tran run_at when v(xdut.in_short)=$&half_logic fall=1 td=20u
if run_at < 100.1u
  echo "channel_signal: Run began before the signal was removed, or never"
  quit 1
end
let window_from = run_at + 4 * period
let window_to = window_from + 20 * period
if window_to > 186u
  echo "channel_signal: the window ends after the run"
  quit 1
end
let done_at = -1
meas tran done_at when v(cal_done)=$&half_logic rise=1 td=2u
if done_at < 2u
  echo "channel_signal: cal_done never rose"
  quit 1
end
if done_at > 100u
  echo "channel_signal: the calibration did not end while the signal was present"
  quit 1
end
let fault_max = 0
meas tran fault_max max v(fault) from=5u to=$&window_to
if fault_max > half_logic
  echo "channel_signal: the overcurrent latch tripped"
  quit 1
end

let vload = v(outp_load) - v(outn_load)
let offset_after = 0
meas tran offset_after avg vload from=$&window_from to=$&window_to
let offset_signal_mv = 1e3 * abs(offset_after)
echo "offset_signal_mv = $&offset_signal_mv"
.endc
.end
