v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=vdd18}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=pwm}
C {devices/ipin.sym} -200 -320 0 0 {name=p4 lab=en}
C {devices/opin.sym} -200 -300 0 0 {name=p5 lab=hs_on}
C {devices/opin.sym} -200 -280 0 0 {name=p6 lab=ls_on}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP_pwm_low L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l1 lab=pwm_low}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 lab=pwm}
C {devices/lab_pin.sym} 220 70 0 0 {name=l3 lab=vdd18}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd18}
T {input buffer} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN_pwm_low L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=pwm_low}
C {devices/lab_pin.sym} 480 100 0 1 {name=l6 lab=pwm}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {input buffer} 540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MP_pwm_high L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l9 lab=pwm_high}
C {devices/lab_pin.sym} 780 100 0 1 {name=l10 lab=pwm_low}
C {devices/lab_pin.sym} 820 70 0 0 {name=l11 lab=vdd18}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vdd18}
T {input buffer} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MN_pwm_high L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=pwm_high}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l14 lab=pwm_low}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vss}
T {input buffer} 1140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MP_hs_charge L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l17 lab=hs_charge}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l18 lab=pwm_low}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l19 lab=vdd18}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l20 lab=vdd18}
T {Ron 3 kohm, small against R} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MN_hs_charge L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=hs_charge}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l22 lab=pwm_low}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {Ron 3 kohm, small against R} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 300 0 0 {name=R_hs L=111 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l25 lab=hs_charge}
C {devices/lab_pin.sym} 200 330 0 0 {name=l26 lab=hs_ramp}
C {devices/lab_pin.sym} 180 300 0 1 {name=l27 lab=vss}
T {delay R, RC spread 0.74 to 1.35, 8 um short of R_ls to even out the later HS turn-on of the driver} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C_hs W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l28 lab=hs_ramp}
C {devices/lab_pin.sym} 500 330 0 0 {name=l29 lab=vss}
T {delay C, 170 fF} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP_hs_sense L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l30 lab=hs_sense}
C {devices/lab_pin.sym} 780 300 0 1 {name=l31 lab=hs_ramp}
C {devices/lab_pin.sym} 820 270 0 0 {name=l32 lab=vdd18}
C {devices/lab_pin.sym} 820 300 0 0 {name=l33 lab=vdd18}
T {long channel, trip 0.45 to 0.52 of VDD18 over corners} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MN_hs_sense L=1 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l34 lab=hs_sense}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l35 lab=hs_ramp}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l37 lab=vss}
T {long channel, trip 0.45 to 0.52 of VDD18 over corners} 1140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MP_hs_ready L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l38 lab=hs_ready}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l39 lab=hs_sense}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l40 lab=vdd18}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l41 lab=vdd18}
T {restores the slow edge} 1440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MN_hs_ready L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l42 lab=hs_ready}
C {devices/lab_pin.sym} 1680 300 0 1 {name=l43 lab=hs_sense}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l45 lab=vss}
T {restores the slow edge} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MP_hs_gate_pwm_high L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 0 {name=l46 lab=hs_gate}
C {devices/lab_pin.sym} 180 500 0 1 {name=l47 lab=pwm_high}
C {devices/lab_pin.sym} 220 470 0 0 {name=l48 lab=vdd18}
C {devices/lab_pin.sym} 220 500 0 0 {name=l49 lab=vdd18}
T {three in series} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MP_hs_gate_hs_ready L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 0 {name=l50 lab=hs_gate}
C {devices/lab_pin.sym} 480 500 0 1 {name=l51 lab=hs_ready}
C {devices/lab_pin.sym} 520 470 0 0 {name=l52 lab=vdd18}
C {devices/lab_pin.sym} 520 500 0 0 {name=l53 lab=vdd18}
T {three in series} 540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MP_hs_gate_en L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 0 {name=l54 lab=hs_gate}
C {devices/lab_pin.sym} 780 500 0 1 {name=l55 lab=en}
C {devices/lab_pin.sym} 820 470 0 0 {name=l56 lab=vdd18}
C {devices/lab_pin.sym} 820 500 0 0 {name=l57 lab=vdd18}
T {three in series} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MN_hs_gate_pwm_high L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l58 lab=hs_gate}
C {devices/lab_pin.sym} 1080 500 0 1 {name=l59 lab=pwm_high}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l60 lab=hs_gate_x1}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l61 lab=vss}
T {three in series} 1140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MN_hs_gate_hs_ready L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l62 lab=hs_gate_x1}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l63 lab=hs_ready}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l64 lab=hs_gate_x2}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l65 lab=vss}
T {three in series} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MN_hs_gate_en L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l66 lab=hs_gate_x2}
C {devices/lab_pin.sym} 1680 500 0 1 {name=l67 lab=en}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l69 lab=vss}
T {three in series} 1740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MP_hs_out L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l70 lab=hs_on}
C {devices/lab_pin.sym} 180 700 0 1 {name=l71 lab=hs_gate}
C {devices/lab_pin.sym} 220 670 0 0 {name=l72 lab=vdd18}
C {devices/lab_pin.sym} 220 700 0 0 {name=l73 lab=vdd18}
T {drives level_shifter input} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MN_hs_out L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 670 0 0 {name=l74 lab=hs_on}
C {devices/lab_pin.sym} 480 700 0 1 {name=l75 lab=hs_gate}
C {devices/lab_pin.sym} 520 730 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 520 700 0 0 {name=l77 lab=vss}
T {drives level_shifter input} 540 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 700 0 0 {name=Cw_hs_charge value=10f m=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l78 lab=hs_charge}
C {devices/lab_pin.sym} 800 730 0 0 {name=l79 lab=vss}
T {wire-load estimate, minimum net} 840 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 700 0 0 {name=Cw_hs_ramp value=10f m=1}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l80 lab=hs_ramp}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l81 lab=vss}
T {wire-load estimate, minimum net} 1140 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 700 0 0 {name=Cw_hs_sense value=10f m=1}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l82 lab=hs_sense}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l83 lab=vss}
T {wire-load estimate, minimum net} 1440 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 700 0 0 {name=Cw_hs_ready value=10f m=1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l84 lab=hs_ready}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l85 lab=vss}
T {wire-load estimate, minimum net} 1740 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 900 0 0 {name=Cw_hs_gate value=10f m=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l86 lab=hs_gate}
C {devices/lab_pin.sym} 200 930 0 0 {name=l87 lab=vss}
T {wire-load estimate, minimum net} 240 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 900 0 0 {name=Cw_hs_on value=20f m=1}
C {devices/lab_pin.sym} 500 870 0 0 {name=l88 lab=hs_on}
C {devices/lab_pin.sym} 500 930 0 0 {name=l89 lab=vss}
T {wire-load estimate, 100 um to level_shifter} 540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP_ls_charge L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l90 lab=ls_charge}
C {devices/lab_pin.sym} 780 900 0 1 {name=l91 lab=pwm_high}
C {devices/lab_pin.sym} 820 870 0 0 {name=l92 lab=vdd18}
C {devices/lab_pin.sym} 820 900 0 0 {name=l93 lab=vdd18}
T {Ron 3 kohm, small against R} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=MN_ls_charge L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l94 lab=ls_charge}
C {devices/lab_pin.sym} 1080 900 0 1 {name=l95 lab=pwm_high}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l97 lab=vss}
T {Ron 3 kohm, small against R} 1140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 900 0 0 {name=R_ls L=119 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l98 lab=ls_charge}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l99 lab=ls_ramp}
C {devices/lab_pin.sym} 1380 900 0 1 {name=l100 lab=vss}
T {delay R, RC spread 0.74 to 1.35, RC about 19 ns} 1440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 900 0 0 {name=C_ls W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l101 lab=ls_ramp}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l102 lab=vss}
T {delay C, 170 fF} 1740 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MP_ls_sense L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l103 lab=ls_sense}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l104 lab=ls_ramp}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l105 lab=vdd18}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l106 lab=vdd18}
T {long channel, trip 0.45 to 0.52 of VDD18 over corners} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MN_ls_sense L=1 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l107 lab=ls_sense}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l108 lab=ls_ramp}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l110 lab=vss}
T {long channel, trip 0.45 to 0.52 of VDD18 over corners} 540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MP_ls_ready L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l111 lab=ls_ready}
C {devices/lab_pin.sym} 780 1100 0 1 {name=l112 lab=ls_sense}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l113 lab=vdd18}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l114 lab=vdd18}
T {restores the slow edge} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MN_ls_ready L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l115 lab=ls_ready}
C {devices/lab_pin.sym} 1080 1100 0 1 {name=l116 lab=ls_sense}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l118 lab=vss}
T {restores the slow edge} 1140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MP_ls_gate_pwm_low L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l119 lab=ls_gate}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l120 lab=pwm_low}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l121 lab=vdd18}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l122 lab=vdd18}
T {three in series} 1440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1100 0 0 {name=MP_ls_gate_ls_ready L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1130 0 0 {name=l123 lab=ls_gate}
C {devices/lab_pin.sym} 1680 1100 0 1 {name=l124 lab=ls_ready}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l125 lab=vdd18}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l126 lab=vdd18}
T {three in series} 1740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MP_ls_gate_en L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l127 lab=ls_gate}
C {devices/lab_pin.sym} 180 1300 0 1 {name=l128 lab=en}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l129 lab=vdd18}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l130 lab=vdd18}
T {three in series} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=MN_ls_gate_pwm_low L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l131 lab=ls_gate}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l132 lab=pwm_low}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l133 lab=ls_gate_x1}
C {devices/lab_pin.sym} 520 1300 0 0 {name=l134 lab=vss}
T {three in series} 540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MN_ls_gate_ls_ready L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l135 lab=ls_gate_x1}
C {devices/lab_pin.sym} 780 1300 0 1 {name=l136 lab=ls_ready}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l137 lab=ls_gate_x2}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l138 lab=vss}
T {three in series} 840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=MN_ls_gate_en L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 0 0 {name=l139 lab=ls_gate_x2}
C {devices/lab_pin.sym} 1080 1300 0 1 {name=l140 lab=en}
C {devices/lab_pin.sym} 1120 1330 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l142 lab=vss}
T {three in series} 1140 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=MP_ls_out L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l143 lab=ls_on}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l144 lab=ls_gate}
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l145 lab=vdd18}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l146 lab=vdd18}
T {drives level_shifter input} 1440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=MN_ls_out L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l147 lab=ls_on}
C {devices/lab_pin.sym} 1680 1300 0 1 {name=l148 lab=ls_gate}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1720 1300 0 0 {name=l150 lab=vss}
T {drives level_shifter input} 1740 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1500 0 0 {name=Cw_ls_charge value=10f m=1}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l151 lab=ls_charge}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l152 lab=vss}
T {wire-load estimate, minimum net} 240 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1500 0 0 {name=Cw_ls_ramp value=10f m=1}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l153 lab=ls_ramp}
C {devices/lab_pin.sym} 500 1530 0 0 {name=l154 lab=vss}
T {wire-load estimate, minimum net} 540 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1500 0 0 {name=Cw_ls_sense value=10f m=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l155 lab=ls_sense}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l156 lab=vss}
T {wire-load estimate, minimum net} 840 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1500 0 0 {name=Cw_ls_ready value=10f m=1}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l157 lab=ls_ready}
C {devices/lab_pin.sym} 1100 1530 0 0 {name=l158 lab=vss}
T {wire-load estimate, minimum net} 1140 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1500 0 0 {name=Cw_ls_gate value=10f m=1}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l159 lab=ls_gate}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l160 lab=vss}
T {wire-load estimate, minimum net} 1440 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1500 0 0 {name=Cw_ls_on value=20f m=1}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l161 lab=ls_on}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l162 lab=vss}
T {wire-load estimate, 100 um to level_shifter} 1740 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1700 0 0 {name=Cw_pwm_low value=10f m=1}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l163 lab=pwm_low}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l164 lab=vss}
T {wire-load estimate, minimum net} 240 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1700 0 0 {name=Cw_pwm_high value=10f m=1}
C {devices/lab_pin.sym} 500 1670 0 0 {name=l165 lab=pwm_high}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l166 lab=vss}
T {wire-load estimate, minimum net} 540 1740 0 0 0.2 0.2 {}
T {1.8 V NMOS are drawn in fingers of 0.5 um at most. Wider fingers of the kit model need twice the Newton iterations at ff and -40 C.} 240 -80 0 0 0.3 0.3 {}
