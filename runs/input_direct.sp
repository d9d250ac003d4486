denbtl recorded run: power bench's first pass, inputs from independent sources on the common mode

.include $ROOT/benches/harness/channel.inc
.include $ROOT/spice/cal_ctrl_cosim.spice

* INPUT, EACH PIN FROM ITS OWN SOURCE
vcm_in cm_in 0 1.5
vinp inp_src cm_in pwl(0 0 148.57u 0 158.57u 0.2)
vinn inn_src cm_in pwl(0 0 148.57u 0 158.57u -0.2)

.include $ROOT/runs/input_arrangement.inc
.end
