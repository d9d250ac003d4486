* triangle, preamplifier outputs and PWM outputs over one period in Run

.include $ROOT/benches/harness/run_sequence.inc
.include $ROOT/benches/harness/channel.inc

* START AND INPUT
* As in the gain deck, with 0.3 V differential ramped in over 10 us from 12 us,
* so the two comparators' pulses differ. One period is written once the load
* has settled.
.ic v(xdut.vcm)={vdd/2}
vrst rst_src 0 0
vcal cal_src 0 0
vcm_in cm_in 0 1.5
vdiff diff cm_in pwl(0 0 12u 0 22u 0.3)
einp inp_src cm_in diff cm_in 0.5
einn inn_src cm_in diff cm_in -0.5

.save v(xdut.tri) v(xdut.outp_pre) v(xdut.outn_pre) v(xdut.pwm_a) v(xdut.pwm_b) v(xdut.in_short)
.csparam period = {clock_period}
.control
let window = 24 * period
let stop_time = window + period
tran 2n $&stop_time 0 10n uic
linearize
let first = 0
meas tran first when v(xdut.in_short)=0.9 fall=1
if first <= 0 or first > window
  echo "pwm_period: Run was not reached before the window"
  quit 1
end
wrdata waveform.dat v(xdut.tri) v(xdut.outp_pre) v(xdut.outn_pre) v(xdut.pwm_a) v(xdut.pwm_b)
let window_us = 1e6 * window
let period_us = 1e6 * period
echo "window_us = $&window_us"
echo "period_us = $&period_us"
.endc
.end
