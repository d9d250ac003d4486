* CAL_CTRL CO-SIMULATION
* The controller runs in Icarus through d_cosim. Kit buffers at VDD18 sit on
* both sides of the bridges, so every analog net sees a real gate and real edges.
* Each input edge that can change an output puts a time point 0.5 ns after it,
* inside d_cosim's 1 ns output delay. Without it d_cosim can cut an accepted
* step back to just after an output, and if ngspice then rejects the shorter
* step it falls behind Icarus, which cannot step back (time reversal).
.model cal_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_ctrl.vvp"] delay=1n
.model cal_ctrl_in adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}
.model cal_ctrl_out dac_bridge out_low=0 out_high={vdd_logic} t_rise=2n t_fall=2n
.model cal_ctrl_late d_buffer rise_delay=0.5n fall_delay=0.5n
.model cal_ctrl_mark dac_bridge out_low=0 out_high=1

.subckt cal_ctrl_cosim vdd18 vss clk rst_n cal_en cmp_a cmp_b ocp_a ocp_b
+ ta6 ta5 ta4 ta3 ta2 ta1 ta0 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ hyst_en tri_hold in_short bridge_en cal_done fault

* inputs
xbi_clk clk vss vss vdd18 vdd18 b_clk sky130_fd_sc_hd__buf_2
xbi_rst rst_n vss vss vdd18 vdd18 b_rst_n sky130_fd_sc_hd__buf_2
xbi_cal cal_en vss vss vdd18 vdd18 b_cal_en sky130_fd_sc_hd__buf_2
xbi_cmpa cmp_a vss vss vdd18 vdd18 b_cmp_a sky130_fd_sc_hd__buf_2
xbi_cmpb cmp_b vss vss vdd18 vdd18 b_cmp_b sky130_fd_sc_hd__buf_2
xbi_ocpa ocp_a vss vss vdd18 vdd18 b_ocp_a sky130_fd_sc_hd__buf_2
xbi_ocpb ocp_b vss vss vdd18 vdd18 b_ocp_b sky130_fd_sc_hd__buf_2
ain [b_clk b_rst_n b_cal_en b_cmp_a b_cmp_b b_ocp_a b_ocp_b] [d_clk d_rst_n d_cal_en d_cmp_a d_cmp_b d_ocp_a d_ocp_b] cal_ctrl_in

* time points after the edges that can change an output
* A dac_bridge sets a time point at each input event. cal_en, cmp_a and cmp_b
* are only sampled on clk. The marks drive nothing.
alate_clk d_clk late_clk cal_ctrl_late
alate_rst d_rst_n late_rst_n cal_ctrl_late
alate_ocpa d_ocp_a late_ocp_a cal_ctrl_late
alate_ocpb d_ocp_b late_ocp_b cal_ctrl_late
amark [late_clk late_rst_n late_ocp_a late_ocp_b] [mark_clk mark_rst_n mark_ocp_a mark_ocp_b] cal_ctrl_mark

* controller
acal [d_clk d_rst_n d_cal_en d_cmp_a d_cmp_b d_ocp_a d_ocp_b]
+ [d_ta6 d_ta5 d_ta4 d_ta3 d_ta2 d_ta1 d_ta0 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0
+ d_hyst_en d_tri_hold d_in_short d_bridge_en d_cal_done d_fault] cal_ctrl_model

* outputs
aout [d_ta6 d_ta5 d_ta4 d_ta3 d_ta2 d_ta1 d_ta0 d_tb6 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0
+ d_hyst_en d_tri_hold d_in_short d_bridge_en d_cal_done d_fault]
+ [o_ta6 o_ta5 o_ta4 o_ta3 o_ta2 o_ta1 o_ta0 o_tb6 o_tb5 o_tb4 o_tb3 o_tb2 o_tb1 o_tb0
+ o_hyst_en o_tri_hold o_in_short o_bridge_en o_cal_done o_fault] cal_ctrl_out
xbo_ta6 o_ta6 vss vss vdd18 vdd18 ta6 sky130_fd_sc_hd__buf_2
xbo_ta5 o_ta5 vss vss vdd18 vdd18 ta5 sky130_fd_sc_hd__buf_2
xbo_ta4 o_ta4 vss vss vdd18 vdd18 ta4 sky130_fd_sc_hd__buf_2
xbo_ta3 o_ta3 vss vss vdd18 vdd18 ta3 sky130_fd_sc_hd__buf_2
xbo_ta2 o_ta2 vss vss vdd18 vdd18 ta2 sky130_fd_sc_hd__buf_2
xbo_ta1 o_ta1 vss vss vdd18 vdd18 ta1 sky130_fd_sc_hd__buf_2
xbo_ta0 o_ta0 vss vss vdd18 vdd18 ta0 sky130_fd_sc_hd__buf_2
xbo_tb6 o_tb6 vss vss vdd18 vdd18 tb6 sky130_fd_sc_hd__buf_2
xbo_tb5 o_tb5 vss vss vdd18 vdd18 tb5 sky130_fd_sc_hd__buf_2
xbo_tb4 o_tb4 vss vss vdd18 vdd18 tb4 sky130_fd_sc_hd__buf_2
xbo_tb3 o_tb3 vss vss vdd18 vdd18 tb3 sky130_fd_sc_hd__buf_2
xbo_tb2 o_tb2 vss vss vdd18 vdd18 tb2 sky130_fd_sc_hd__buf_2
xbo_tb1 o_tb1 vss vss vdd18 vdd18 tb1 sky130_fd_sc_hd__buf_2
xbo_tb0 o_tb0 vss vss vdd18 vdd18 tb0 sky130_fd_sc_hd__buf_2
xbo_hyst o_hyst_en vss vss vdd18 vdd18 hyst_en sky130_fd_sc_hd__buf_2
xbo_hold o_tri_hold vss vss vdd18 vdd18 tri_hold sky130_fd_sc_hd__buf_2
xbo_short o_in_short vss vss vdd18 vdd18 in_short sky130_fd_sc_hd__buf_2
xbo_bridge o_bridge_en vss vss vdd18 vdd18 bridge_en sky130_fd_sc_hd__buf_2
xbo_done o_cal_done vss vss vdd18 vdd18 cal_done sky130_fd_sc_hd__buf_2
xbo_fault o_fault vss vss vdd18 vdd18 fault sky130_fd_sc_hd__buf_2
.ends cal_ctrl_cosim
