* denbtl channel

* ONE HALF-BRIDGE WITH ITS GATE PATH AND OVERCURRENT SENSE
.subckt bridge_side vdd5 vdd18 vss pwm en iref out trip
xdead vdd18 vss pwm en hs_on ls_on deadtime_gen
xshift_hs vdd5 vdd18 vss hs_on hs_hv hs_hvb level_shifter
xshift_ls vdd5 vdd18 vss ls_on ls_hv ls_hvb level_shifter
xdrive_hs vdd5 vss hs_hv gp gate_driver_hs
xdrive_ls vdd5 vss ls_hv gn gate_driver_ls
xbridge vdd5 vss gp gn out hs_drain sense half_bridge
xocp vdd5 vdd18 vss sense hs_drain gp iref trip ocp_sense

* wire loads, 0.2 fF/um
cw_hs_on hs_on vss 10f
cw_ls_on ls_on vss 10f
cw_hs_hv hs_hv vss 20f
cw_ls_hv ls_hv vss 20f
cw_hs_drain hs_drain vss 40f
cw_sense sense vss 40f
.ends bridge_side

* CHANNEL
.subckt channel vdd5 vdd18 vss inp inn outp outn clk rst_n cal_en ibias iocp cal_done fault
xbias vdd5 vss ibias iocp vcm ib_pre ib_tri ib_cmpa ib_cmpb iref_a iref_b bias_gen

* 1.8 V controls of 5 V switches
xshift_clk vdd5 vdd18 vss clk clk_hv clk_hvb level_shifter
xshift_hold vdd5 vdd18 vss tri_hold tri_hold_hv tri_hold_hvb level_shifter
xshift_short vdd5 vdd18 vss in_short in_short_hv in_short_hvb level_shifter

* signal path
xpre vdd5 vss inp inn outp_pre outn_pre vcm ib_pre in_short_hv preamp
xtri vdd5 vss clk_hv vcm tri ib_tri tri_hold_hv triangle_gen
xcmp_a vdd5 vdd18 vss outp_pre tri pwm_a ib_cmpa hyst_en ta6 ta5 ta4 ta3 ta2 ta1 ta0 pwm_comparator
xcmp_b vdd5 vdd18 vss outn_pre tri pwm_b ib_cmpb hyst_en tb6 tb5 tb4 tb3 tb2 tb1 tb0 pwm_comparator
xside_a vdd5 vdd18 vss pwm_a bridge_en iref_a outp trip_a bridge_side
xside_b vdd5 vdd18 vss pwm_b bridge_en iref_b outn trip_b bridge_side

* controller
xctl vdd18 vss clk rst_n cal_en pwm_a pwm_b trip_a trip_b
+ ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ hyst_en tri_hold in_short bridge_en cal_done fault cal_ctrl_cosim

* wire loads, 0.2 fF/um of estimated route
cw_vcm vcm vss 100f
cw_outp_pre outp_pre vss 60f
cw_outn_pre outn_pre vss 60f
cw_tri tri vss 100f
cw_clk_hv clk_hv vss 40f
cw_hold_hv tri_hold_hv vss 40f
cw_short_hv in_short_hv vss 40f
cw_pwm_a pwm_a vss 40f
cw_pwm_b pwm_b vss 40f
cw_bridge_en bridge_en vss 60f
cw_hyst_en hyst_en vss 60f
cw_ib_pre ib_pre vss 40f
cw_ib_tri ib_tri vss 40f
cw_ib_cmpa ib_cmpa vss 40f
cw_ib_cmpb ib_cmpb vss 40f
cw_iref_a iref_a vss 60f
cw_iref_b iref_b vss 60f
cw_trip_a trip_a vss 60f
cw_trip_b trip_b vss 60f
.ends channel
