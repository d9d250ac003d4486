denbtl channel: output offset in Run after trim, and calibration time

.include $ROOT/benches/harness/channel.inc
.include $ROOT/spice/cal_ctrl_cosim.spice
.include $ROOT/benches/harness/edge_grid.inc

* SEQUENCE
* Reset is released at 2 us with cal_en high: calibration, the bridge start at
* 68.6 us and the input short open at 114.3 us, with the offset window from 8
* periods later. With untrimmed_pass = 1 (make offset-untrimmed) an untrimmed
* pass comes first, released at 2 us with cal_en low, and the trimmed pass
* follows 69 periods later, with reset low from 196.3 us, so each of its events
* comes 69 periods after its untrimmed counterpart. The corners that only the
* untrimmed pass uses lie past the end of a run without it.
.param untrimmed_pass = 0
.param trimmed_shift = {untrimmed_pass * 69 * 2.857143u}
.param first_cal = {vdd_logic * (1 - untrimmed_pass)}
.param reset_dip = {vdd_logic * (1 - untrimmed_pass)}
.param untrimmed_grid = {vdd_logic * untrimmed_pass}
.csparam with_untrimmed = {untrimmed_pass}
.csparam trimmed_release = {2u + trimmed_shift}
vrst rst_src 0 pwl(0 0 2u 0 2.002u {vdd_logic} 196.3u {vdd_logic} 196.302u {reset_dip}
+ 199.143u {reset_dip} 199.145u {vdd_logic})
vcal cal_src 0 pwl(0 {first_cal} 196.3u {first_cal} 196.302u {vdd_logic})

* EDGE GRID FROM 3 PERIODS BEFORE EACH WINDOW
* vgrid_untrimmed covers the untrimmed window, vgrid the trimmed pass's two.
vgrid_untrimmed grid_en grid_trimmed pwl(0 0 128.5u 0 128.51u {untrimmed_grid} 194.4u {untrimmed_grid}
+ 194.41u 0)
vgrid grid_trimmed 0 pwl(0 0 {trimmed_shift + 94.26u} 0 {trimmed_shift + 94.27u} {vdd_logic}
+ {trimmed_shift + 114.36u} {vdd_logic} {trimmed_shift + 114.37u} 0 {trimmed_shift + 128.56u} 0
+ {trimmed_shift + 128.57u} {vdd_logic})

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
* The trimmed window ends 192.3 us after its pass's release.
let stop_time = trimmed_release + 192.86u
tran 5n $&stop_time 0 50n uic
let period = 2.857143u
let release_untrimmed = 2u
let release_trimmed = trimmed_release
.include $ROOT/benches/measure/channel_offset.inc
rusage traniter accept trantime
.endc
.end
