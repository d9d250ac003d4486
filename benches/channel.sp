denbtl channel: output offset before and after trim, and calibration time

.include $ROOT/benches/harness/channel.inc

* SEQUENCE
* Pass 1, untrimmed: reset released at 2 us with cal_en low, bridge from 68.6 us,
* window of 20 periods from 80 us. Pass 2, trimmed: reset again from 137.2 us to
* 138.2 us with cal_en high, bridge from about 207 us, window from 218.6 us.
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic} 137.2u {vdd_logic} 137.202u 0 138.2u 0 138.202u {vdd_logic})
vcal cal_src 0 pwl(0 0 137.2u 0 137.202u {vdd_logic})

* INPUT, 1.5 V COMMON MODE, NO SIGNAL
.param in_cm = 1.5
vcm_in cm_in 0 {in_cm}
einp inp_src cm_in cm_in cm_in 0
einn inn_src cm_in cm_in cm_in 0

.save v(outp_load) v(outn_load) v(cal_done) v(fault) v(vdd18) i(lcoil_p) i(lcoil_n)
+ v(xdut.bridge_en) v(xdut.tri) v(xdut.vcm)
+ v(xdut.ta6) v(xdut.ta5) v(xdut.ta4) v(xdut.ta3) v(xdut.ta2) v(xdut.ta1) v(xdut.ta0)
+ v(xdut.tb6) v(xdut.tb5) v(xdut.tb4) v(xdut.tb3) v(xdut.tb2) v(xdut.tb1) v(xdut.tb0)
.control
tran 5n 275.8u 0 50n uic
let period = 2.857143u
let release_untrimmed = 2u
let release_trimmed = 138.2u
.include $ROOT/benches/measure/channel_offset.inc
rusage traniter accept trantime
.endc
.end
