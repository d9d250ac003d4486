denbtl power: idle supply current, DC gain and efficiency at 2 V across the load

.include $ROOT/benches/harness/channel.inc

* SEQUENCE
* Reset released at 2 us with cal_en low, so the trims stay at mid code and the
* bridge runs from about 30 us. The input is shorted until Run at about 88 us.
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic})
vcal cal_src 0 0

* INPUT, 1.5 V COMMON MODE
* vstep is altered at 177.2 us to the input that gives 2 V across the load.
vcm_in cm_in 0 1.5
vdiff1 dp cm_in pwl(0 0 128.57u 0 128.6u 0.1)
vstep dp2 dp 0
einp inp_src cm_in dp2 cm_in 0.5
einn inn_src cm_in dp2 cm_in -0.5

.save v(outp_load) v(outn_load) v(vdd5) v(vdd18) i(vdd5) i(vdd18) v(cm_in) v(dp2) v(fault)
.control
stop when time = 177.2u
tran 5n 226u 0 50n uic
.include $ROOT/benches/measure/power_gain.inc
alter vstep dc = $&step_to_2v
resume
.include $ROOT/benches/measure/power_efficiency.inc
meas tran fault_max max v(fault)
.endc
.end
