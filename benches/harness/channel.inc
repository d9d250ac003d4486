* CHANNEL UNDER TEST WITH ITS SUPPLIES, CLOCK AND BENCH LOAD
* The bench that includes this sets rst_src, cal_src, inp_src and inn_src,
* and includes spice/cal_ctrl_cosim.spice or defines its own cal_ctrl_cosim.

.include $ROOT/spice/channel.spice

* supplies and references
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
vss vss 0 0
iibias vdd5 ibias 10u
iiocp vdd5 iocp 10u

* 350 kHz clock and controls at 1.8 V, 2 ns edges
vclk clk_src 0 pulse(0 {vdd_logic} 0 2n 2n 1.4266u 2.857u)
rclk clk_src clk 100
rrst rst_src rst_n 1k
rcal cal_src cal_en 1k

* input, 100 ohm a side
rinp inp_src inp 100
rinn inn_src inn 100

xdut vdd5 vdd18 vss inp inn outp outn clk rst_n cal_en ibias iocp cal_done fault channel

* bench load
* Each coil is 22 uH with 0.1 ohm in series and 1 kohm in parallel (Q of 20 at
* 350 kHz). Both capacitors start at VDD5/2, so no common-mode ring-down sits in
* the measurement windows.
lcoil_p outp coil_p 22u
rcoil_p coil_p outp_load 0.1
rpar_p outp outp_load 1k
cload_p outp_load vss 1u
lcoil_n outn coil_n 22u
rcoil_n coil_n outn_load 0.1
rpar_n outn outn_load 1k
cload_n outn_load vss 1u
rload outp_load outn_load 8
.ic v(outp_load)={vdd/2} v(outn_load)={vdd/2}

* Trapezoidal integration takes a third of the points that gear needed around
* each bridge edge, for the same figures. KLU halves the time of each Newton
* iteration against SPARSE, at the same iterations a point (doc/failures.md,
* whole-channel run time). Nothing that includes this runs .noise, which KLU breaks.
.options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5 klu
