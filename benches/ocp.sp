denbtl ocp: trip level and response with a load terminal shorted to ground

* Both bridge sides, the channel's bias_gen and cal_ctrl (co-simulated), PWM from
* 1.8 V sources. outp_load is shorted to ground through 50 mohm.
.include $ROOT/spice/channel.spice

* SUPPLIES AND REFERENCES
vdd5 vdd5 0 {vdd}
vdd18 vdd18 0 {vdd_logic}
vss vss 0 0
iibias vdd5 ibias 10u
iiocp vdd5 iocp 10u
xbias vdd5 vss ibias iocp vcm ib_pre ib_tri ib_cmpa ib_cmpb iref_a iref_b bias_gen

* CONTROLLER
* The controller clock runs at 3.5 MHz here, so the 10 clocks from reset release
* to bridge_en take 2.9 us and each phase stays short. Nothing else uses it.
vclk clk_src 0 pulse(0 {vdd_logic} 0 2n 2n 140.85n 285.7n)
rclk clk_src clk 100
rrst rst_src rst_n 1k
vcal cal_en 0 0
xctl vdd18 vss clk rst_n cal_en pwm_a pwm_b trip_a trip_b
+ ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ hyst_en tri_hold in_short bridge_en cal_done fault cal_ctrl_cosim

* PWM
* Phase 1 (5 to 50 us) ramps the current slowly at 20% duty, for trip_a.
* Phase 2 (60 to 80 us) runs 50% duty. Phases 3 to 7 (from 80 us, 17 us each)
* hold HS on from zero current for 6.06 us plus -100, 5, 50, 100 and 200 ns,
* placing the nominal 1.3 A crossing that long before HS turn-off. The reset at
* the start of every phase clears the fault and lets the coil current decay.
vpwm_a pwm_a_src 0 pwl(
+ 0 0 5u 0 5.002u {vdd_logic} 5.5714u {vdd_logic} 5.5734u 0 7.857u 0 7.859u {vdd_logic} 8.4284u
+ {vdd_logic} 8.4304u 0 10.714u 0 10.716u {vdd_logic} 11.2854u {vdd_logic} 11.2874u 0 13.571u 0
+ 13.573u {vdd_logic} 14.1424u {vdd_logic} 14.1444u 0 16.428u 0 16.43u {vdd_logic} 16.9994u
+ {vdd_logic} 17.0014u 0 19.285u 0 19.287u {vdd_logic} 19.8564u {vdd_logic} 19.8584u 0 22.142u 0
+ 22.144u {vdd_logic} 22.7134u {vdd_logic} 22.7154u 0 24.999u 0 25.001u {vdd_logic} 25.5704u
+ {vdd_logic} 25.5724u 0 27.856u 0 27.858u {vdd_logic} 28.4274u {vdd_logic} 28.4294u 0 30.713u 0
+ 30.715u {vdd_logic} 31.2844u {vdd_logic} 31.2864u 0 33.57u 0 33.572u {vdd_logic} 34.1414u
+ {vdd_logic} 34.1434u 0 36.427u 0 36.429u {vdd_logic} 36.9984u {vdd_logic} 37.0004u 0 39.284u 0
+ 39.286u {vdd_logic} 39.8554u {vdd_logic} 39.8574u 0 42.141u 0 42.143u {vdd_logic} 42.7124u
+ {vdd_logic} 42.7144u 0 44.998u 0 45u {vdd_logic} 45.5694u {vdd_logic} 45.5714u 0 60u 0 60.002u
+ {vdd_logic} 61.4285u {vdd_logic} 61.4305u 0 62.857u 0 62.859u {vdd_logic} 64.2855u {vdd_logic}
+ 64.2875u 0 65.714u 0 65.716u {vdd_logic} 67.1425u {vdd_logic} 67.1445u 0 68.571u 0 68.573u
+ {vdd_logic} 69.9995u {vdd_logic} 70.0015u 0 71.428u 0 71.43u {vdd_logic} 72.8565u {vdd_logic}
+ 72.8585u 0 74.285u 0 74.287u {vdd_logic} 75.7135u {vdd_logic} 75.7155u 0 77.142u 0 77.144u
+ {vdd_logic} 78.5705u {vdd_logic} 78.5725u 0 89.5u 0 89.502u {vdd_logic} 95.46u {vdd_logic} 95.462u 0
+ 106.5u 0 106.502u {vdd_logic} 112.565u {vdd_logic} 112.567u 0 123.5u 0 123.502u {vdd_logic} 129.61u
+ {vdd_logic} 129.612u 0 140.5u 0 140.502u {vdd_logic} 146.66u {vdd_logic} 146.662u 0 157.5u 0
+ 157.502u {vdd_logic} 163.76u {vdd_logic} 163.762u 0)
vrst rst_src 0 pwl(
+ 0 0 1u 0 1.002u {vdd_logic} 50u {vdd_logic} 50.002u 0 56u 0 56.002u {vdd_logic} 80u {vdd_logic}
+ 80.002u 0 86u 0 86.002u {vdd_logic} 97u {vdd_logic} 97.002u 0 103u 0 103.002u {vdd_logic} 114u
+ {vdd_logic} 114.002u 0 120u 0 120.002u {vdd_logic} 131u {vdd_logic} 131.002u 0 137u 0 137.002u
+ {vdd_logic} 148u {vdd_logic} 148.002u 0 154u 0 154.002u {vdd_logic})
rpwm_a pwm_a_src pwm_a 1k
vpwm_b pwm_b_src 0 pulse(0 {vdd_logic} 5u 2n 2n 1.4265u 2.857u)
rpwm_b pwm_b_src pwm_b 1k

* OUTPUT STAGE
xside_a vdd5 vdd18 vss pwm_a bridge_en iref_a outp trip_a bridge_side
xside_b vdd5 vdd18 vss pwm_b bridge_en iref_b outn trip_b bridge_side

* BENCH LOAD, OUTP_LOAD SHORTED THROUGH 50 MOHM
vcoil_a outp coil_in_p 0
lcoil_p coil_in_p coil_p 22u
rcoil_p coil_p outp_load 0.1
rpar_p coil_in_p outp_load 1k
cload_p outp_load vss 1u
lcoil_n outn coil_n 22u
rcoil_n coil_n outn_load 0.1
rpar_n outn outn_load 1k
cload_n outn_load vss 1u
rload outp_load outn_load 8
rshort outp_load vss 50m
* The load capacitors start at VDD5/2; the shorted one discharges at once.
.ic v(outn_load)={vdd/2}

.save i(vcoil_a) v(trip_a) v(fault) v(vdd5) v(vdd18)
+ v(xside_a.gp) v(xside_a.gn) v(xside_b.gp) v(xside_b.gn) v(pwm_a)
.options method=gear maxord=2 reltol=1e-3 abstol=1e-9 vntol=1e-5
.control
tran 2n 165u 0 20n uic
.include $ROOT/benches/measure/ocp_response.inc
.endc
.end
