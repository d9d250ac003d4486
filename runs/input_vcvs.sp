denbtl recorded run: power bench's first pass, inputs through a 0 V source and VCVS of gain +-0.5

.include $ROOT/benches/harness/channel.inc
.include $ROOT/spice/cal_ctrl_cosim.spice

* INPUT, AS IN THE POWER BENCH
vcm_in cm_in 0 1.5
vdiff1 dp1 cm_in pwl(0 0 148.57u 0 158.57u 0.4)
vstep dp2_src dp1 0
rstep dp2_src dp2 10k
cstep dp2 dp1 200p
einp inp_src cm_in dp2 cm_in 0.5
einn inn_src cm_in dp2 cm_in -0.5

.include $ROOT/runs/input_arrangement.inc
.end
