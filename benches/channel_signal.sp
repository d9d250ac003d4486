denbtl channel: trimmed offset with a signal present during calibration

.include $ROOT/benches/harness/channel.inc

* SEQUENCE
* Reset released at 2 us with cal_en high. A 0.3 V differential input is present
* through the whole calibration and removed at 100 us, before Run at about 116 us.
* The window of 20 periods starts at 128.6 us.
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic})
vcal cal_src 0 {vdd_logic}

* INPUT, 1.5 V COMMON MODE
vcm_in cm_in 0 1.5
vdiff dp cm_in pwl(0 0.3 100u 0.3 100.1u 0)
einp inp_src cm_in dp cm_in 0.5
einn inn_src cm_in dp cm_in -0.5

.save v(outp_load) v(outn_load) v(cal_done) v(vdd18)
.control
tran 5n 186u 0 50n uic
let vload = v(outp_load) - v(outn_load)
meas tran offset_after avg vload from=128.57u to=185.71u
let offset_signal_mv = 1e3 * abs(offset_after)
echo "offset_signal_mv = $&offset_signal_mv"
.endc
.end
