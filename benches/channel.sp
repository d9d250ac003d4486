denbtl channel: output offset in Run before and after trim, and calibration time

.include $ROOT/benches/harness/channel.inc
.include $ROOT/spice/cal_ctrl_cosim.spice
.include $ROOT/benches/harness/edge_grid.inc

* SEQUENCE
* Pass 1, untrimmed: reset released at 2 us with cal_en low. The bridge starts
* at 68.6 us and the input short opens at 114.3 us. Pass 2, trimmed: reset low
* from 196.3 us and released 69 periods after the first release, with cal_en
* high, so every event of pass 2 comes 69 periods after its pass 1 counterpart.
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic} 196.3u {vdd_logic} 196.302u 0 199.143u 0 199.145u {vdd_logic})
vcal cal_src 0 pwl(0 0 196.3u 0 196.302u {vdd_logic})

* EDGE GRID FROM 3 PERIODS BEFORE EACH WINDOW
vgrid grid_en 0 pwl(0 0 128.5u 0 128.51u {vdd_logic} 194.4u {vdd_logic} 194.41u 0
+ 291.4u 0 291.41u {vdd_logic} 311.5u {vdd_logic} 311.51u 0 325.7u 0 325.71u {vdd_logic})

* INPUT, NO SIGNAL
.param in_cm = 1.5
vcm_in cm_in 0 {in_cm}
einp inp_src cm_in cm_in cm_in 0
einn inn_src cm_in cm_in cm_in 0

.save v(outp_load) v(outn_load) v(cal_done) v(fault) v(vdd18) i(lcoil_p) i(lcoil_n)
+ v(xdut.bridge_en) v(xdut.in_short) v(xdut.tri) v(xdut.vcm) v(xdut.pwm_a) v(xdut.pwm_b)
+ v(xdut.ta6) v(xdut.ta5) v(xdut.ta4) v(xdut.ta3) v(xdut.ta2) v(xdut.ta1) v(xdut.ta0)
+ v(xdut.tb6) v(xdut.tb5) v(xdut.tb4) v(xdut.tb3) v(xdut.tb2) v(xdut.tb1) v(xdut.tb0)
.control
tran 5n 392u 0 50n uic
let period = 2.857143u
let release_untrimmed = 2u
let release_trimmed = 199.143u
.include $ROOT/benches/measure/channel_offset.inc
rusage traniter accept trantime
.endc
.end
