* FIXED RUN SEQUENCE IN THE CONTROLLER'S PLACE
* The power-up search is skipped. Trims stay at code 64 and hysteresis is on
* throughout. The triangle is released 5 ns after a rising clock edge, as the
* controller's registers would switch it, and the bridge starts with the input
* short open two clocks later. Each output reaches the channel through 1 kohm
* with 2 ns edges. The comparator outputs lose the controller's input buffers,
* about 2 fF against their 40 fF of wire.
.param clock_period = 2.857u
.param release = {2 * clock_period + 5n}
.param start = {4 * clock_period + 5n}
.subckt cal_ctrl_cosim vdd18 vss clk rst_n cal_en cmp_a cmp_b ocp_a ocp_b
+ ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ hyst_en tri_hold in_short bridge_en cal_done fault
vhigh high vss {vdd_logic}
vhold hold vss pwl(0 {vdd_logic} {release} {vdd_logic} {release + 2n} 0)
vrun run vss pwl(0 0 {start} 0 {start + 2n} {vdd_logic})
vshort short vss pwl(0 {vdd_logic} {start} {vdd_logic} {start + 2n} 0)
rta6 high ta6 1k
rta5 vss ta5 1k
rta4 vss ta4 1k
rta3 vss ta3 1k
rta2 vss ta2 1k
rta1 vss ta1 1k
rta0 vss ta0 1k
rtb6 high tb6 1k
rtb5 vss tb5 1k
rtb4 vss tb4 1k
rtb3 vss tb3 1k
rtb2 vss tb2 1k
rtb1 vss tb1 1k
rtb0 vss tb0 1k
rhyst high hyst_en 1k
rhold hold tri_hold 1k
rshort short in_short 1k
rbridge run bridge_en 1k
rdone vss cal_done 1k
rfault vss fault 1k
.ends cal_ctrl_cosim
