v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=vdd5}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=clk_hv}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -300 -300 0 0 {name=p5 lab=tri}
C {devices/iopin.sym} -300 -280 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -300 -260 0 0 {name=p7 lab=tri_hold_hv}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=M1 L=1 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=vdd5}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd5}
T {diode for 10 uA} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 100 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 lab=vdd5}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 lab=tri_hold_hv}
C {devices/lab_pin.sym} 480 130 0 0 {name=l7 lab=hold_b}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 lab=vdd5}
T {hold inverter} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 100 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l9 lab=hold_b}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 lab=tri_hold_hv}
C {devices/lab_pin.sym} 740 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {hold inverter} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 100 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l13 lab=vdd5}
C {devices/lab_pin.sym} 960 100 0 0 {name=l14 lab=clk_hv}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l15 lab=reset_mid}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l16 lab=vdd5}
T {nor, series pfet} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 100 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l17 lab=reset_mid}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 lab=tri_hold_hv}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l19 lab=reset}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l20 lab=vdd5}
T {nor, series pfet} 1280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 100 0 0 {name=M6 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l21 lab=reset}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 lab=clk_hv}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l24 lab=vss}
T {nor} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 100 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l25 lab=reset}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l26 lab=tri_hold_hv}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l28 lab=vss}
T {nor} 1800 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 100 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l29 lab=vdd5}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l30 lab=reset}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l31 lab=half_mid}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l32 lab=vdd5}
T {latch nor, series pfet} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l33 lab=half_mid}
C {devices/lab_pin.sym} 180 300 0 0 {name=l34 lab=half_b}
C {devices/lab_pin.sym} 220 330 0 0 {name=l35 lab=half}
C {devices/lab_pin.sym} 220 300 0 0 {name=l36 lab=vdd5}
T {latch nor, series pfet} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 300 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 0 {name=l37 lab=half}
C {devices/lab_pin.sym} 440 300 0 0 {name=l38 lab=reset}
C {devices/lab_pin.sym} 480 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 480 300 0 0 {name=l40 lab=vss}
T {latch nor} 500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 300 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l41 lab=half}
C {devices/lab_pin.sym} 700 300 0 0 {name=l42 lab=half_b}
C {devices/lab_pin.sym} 740 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 740 300 0 0 {name=l44 lab=vss}
T {latch nor} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 300 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l45 lab=vdd5}
C {devices/lab_pin.sym} 960 300 0 0 {name=l46 lab=tri_hold_hv}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l47 lab=half_b_mid}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l48 lab=vdd5}
T {latch nor, series pfet} 1020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 300 0 0 {name=M13 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l49 lab=half_b_mid}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l50 lab=half}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l51 lab=half_b}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l52 lab=vdd5}
T {latch nor, series pfet} 1280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l53 lab=half_b}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l54 lab=tri_hold_hv}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l56 lab=vss}
T {latch nor} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 300 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 0 0 {name=l57 lab=half_b}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l58 lab=half}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l60 lab=vss}
T {latch nor} 1800 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 300 0 0 {name=M16 L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2040 270 0 0 {name=l61 lab=vdd5}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l62 lab=clk_hv}
C {devices/lab_pin.sym} 2040 330 0 0 {name=l63 lab=drive_p}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l64 lab=vdd5}
T {Ron 1% of R} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 500 0 0 {name=M17 L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l65 lab=drive_p}
C {devices/lab_pin.sym} 180 500 0 0 {name=l66 lab=tri_hold_hv}
C {devices/lab_pin.sym} 220 530 0 0 {name=l67 lab=drive}
C {devices/lab_pin.sym} 220 500 0 0 {name=l68 lab=vdd5}
T {parks the drive in hold} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 500 0 0 {name=M18 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l69 lab=drive}
C {devices/lab_pin.sym} 440 500 0 0 {name=l70 lab=hold_b}
C {devices/lab_pin.sym} 480 530 0 0 {name=l71 lab=drive_n}
C {devices/lab_pin.sym} 480 500 0 0 {name=l72 lab=vss}
T {parks the drive in hold} 500 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 500 0 0 {name=M19 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 0 {name=l73 lab=drive_n}
C {devices/lab_pin.sym} 700 500 0 0 {name=l74 lab=clk_hv}
C {devices/lab_pin.sym} 740 530 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 740 500 0 0 {name=l76 lab=vss}
T {Ron 1% of R} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 500 0 0 {name=R1 L=355 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 470 0 0 {name=l77 lab=drive}
C {devices/lab_pin.sym} 980 530 0 0 {name=l78 lab=ramp_mid}
C {devices/lab_pin.sym} 960 500 0 0 {name=l79 lab=vss}
T {R 355 kohm with drive Ron, RC 1.79 us} 1000 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 500 0 0 {name=R2 L=357 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 470 0 0 {name=l80 lab=ramp_mid}
C {devices/lab_pin.sym} 1240 530 0 0 {name=l81 lab=sum}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l82 lab=vss}
T {equal R for the half-strength first ramp} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 500 0 0 {name=M20 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l83 lab=ramp_mid}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l84 lab=half_b}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l85 lab=sum}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l86 lab=vss}
T {bypass, Ron 0.5% of R} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 500 0 0 {name=M21 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l87 lab=sum}
C {devices/lab_pin.sym} 1740 500 0 0 {name=l88 lab=half}
C {devices/lab_pin.sym} 1780 530 0 0 {name=l89 lab=ramp_mid}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l90 lab=vdd5}
T {bypass, Ron 0.5% of R} 1800 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 500 0 0 {name=C1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l91 lab=tri}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l92 lab=sum}
T {5 pF integrating capacitor} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 700 0 0 {name=M22 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l93 lab=tri}
C {devices/lab_pin.sym} 180 700 0 0 {name=l94 lab=tri_hold_hv}
C {devices/lab_pin.sym} 220 730 0 0 {name=l95 lab=sum}
C {devices/lab_pin.sym} 220 700 0 0 {name=l96 lab=vss}
T {hold short, 10 ns discharge} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 700 0 0 {name=M23 L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l97 lab=sum}
C {devices/lab_pin.sym} 440 700 0 0 {name=l98 lab=hold_b}
C {devices/lab_pin.sym} 480 730 0 0 {name=l99 lab=tri}
C {devices/lab_pin.sym} 480 700 0 0 {name=l100 lab=vdd5}
T {hold short, 10 ns discharge} 500 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 700 0 0 {name=R3 L=1.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 670 0 0 {name=l101 lab=sum}
C {devices/lab_pin.sym} 720 730 0 0 {name=l102 lab=int_minus}
C {devices/lab_pin.sym} 700 700 0 0 {name=l103 lab=vss}
T {1.1 kohm gate resistor, loop test point} 740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 700 0 0 {name=R4 L=1.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 670 0 0 {name=l104 lab=servo_out}
C {devices/lab_pin.sym} 980 730 0 0 {name=l105 lab=int_plus}
C {devices/lab_pin.sym} 960 700 0 0 {name=l106 lab=vss}
T {1.1 kohm gate resistor, servo test point} 1000 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 700 0 0 {name=MA1 L=1 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 670 0 0 {name=l107 lab=vdd5}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l108 lab=ib}
C {devices/lab_pin.sym} 1260 730 0 0 {name=l109 lab=A_tail}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l110 lab=vdd5}
T {tail 20 uA} 1280 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 700 0 0 {name=MA2 L=1 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l111 lab=A_tail}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l112 lab=int_minus}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l113 lab=A_mirror}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l114 lab=vdd5}
T {input pair, 10 uA} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 700 0 0 {name=MA3 L=1 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 670 0 0 {name=l115 lab=A_tail}
C {devices/lab_pin.sym} 1740 700 0 0 {name=l116 lab=int_plus}
C {devices/lab_pin.sym} 1780 730 0 0 {name=l117 lab=A_stage}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l118 lab=vdd5}
T {input pair, 10 uA} 1800 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 700 0 0 {name=MA4 L=2 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2040 670 0 0 {name=l119 lab=A_mirror}
C {devices/lab_pin.sym} 2000 700 0 0 {name=l120 lab=A_mirror}
C {devices/lab_pin.sym} 2040 730 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 2040 700 0 0 {name=l122 lab=vss}
T {mirror load 10 uA} 2060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 900 0 0 {name=MA5 L=2 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l123 lab=A_stage}
C {devices/lab_pin.sym} 180 900 0 0 {name=l124 lab=A_mirror}
C {devices/lab_pin.sym} 220 930 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l126 lab=vss}
T {mirror load 10 uA} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 900 0 0 {name=MA6 L=1 W=15 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 870 0 0 {name=l127 lab=tri}
C {devices/lab_pin.sym} 440 900 0 0 {name=l128 lab=A_stage}
C {devices/lab_pin.sym} 480 930 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 480 900 0 0 {name=l130 lab=vss}
T {60 uA, same density as load} 500 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 900 0 0 {name=MA7 L=1 W=60 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l131 lab=vdd5}
C {devices/lab_pin.sym} 700 900 0 0 {name=l132 lab=ib}
C {devices/lab_pin.sym} 740 930 0 0 {name=l133 lab=tri}
C {devices/lab_pin.sym} 740 900 0 0 {name=l134 lab=vdd5}
T {source 60 uA} 760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 900 0 0 {name=RA1 L=5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 870 0 0 {name=l135 lab=A_stage}
C {devices/lab_pin.sym} 980 930 0 0 {name=l136 lab=A_zero}
C {devices/lab_pin.sym} 960 900 0 0 {name=l137 lab=vss}
T {Rz 2.8 kohm} 1000 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 900 0 0 {name=CA1 W=31.6 L=31.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 870 0 0 {name=l138 lab=tri}
C {devices/lab_pin.sym} 1240 930 0 0 {name=l139 lab=A_zero}
T {Cc 2 pF, GBW about 9 MHz} 1260 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 900 0 0 {name=Cw_A_tail m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 870 0 0 {name=l140 lab=A_tail}
C {devices/lab_pin.sym} 1500 930 0 0 {name=l141 lab=vss}
T {wire-load estimate} 1520 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 900 0 0 {name=Cw_A_mirror m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 870 0 0 {name=l142 lab=A_mirror}
C {devices/lab_pin.sym} 1760 930 0 0 {name=l143 lab=vss}
T {wire-load estimate} 1780 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 900 0 0 {name=Cw_A_stage m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l144 lab=A_stage}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l145 lab=vss}
T {wire-load estimate} 2040 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1100 0 0 {name=Cw_A_zero m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l146 lab=A_zero}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l147 lab=vss}
T {wire-load estimate} 220 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 1100 0 0 {name=R5 L=2005 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l148 lab=tri}
C {devices/lab_pin.sym} 460 1130 0 0 {name=l149 lab=servo_in}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l150 lab=vss}
T {R1 2 Mohm} 480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1100 0 0 {name=M24 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l151 lab=servo_in}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l152 lab=hold_b}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l153 lab=servo_minus}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l154 lab=vss}
T {opens in hold, isolates the servo} 760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 1100 0 0 {name=M25 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l155 lab=servo_minus}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l156 lab=tri_hold_hv}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l157 lab=servo_in}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l158 lab=vdd5}
T {opens in hold, isolates the servo} 1020 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1100 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1070 0 0 {name=l159 lab=servo_minus}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l160 lab=hold_b}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l161 lab=servo_fb}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l162 lab=vss}
T {opens in hold, isolates the servo} 1280 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1100 0 0 {name=M27 L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l163 lab=servo_fb}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l164 lab=tri_hold_hv}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l165 lab=servo_minus}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l166 lab=vdd5}
T {opens in hold, isolates the servo} 1540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 1100 0 0 {name=R6 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 1070 0 0 {name=l167 lab=servo_fb}
C {devices/lab_pin.sym} 1760 1130 0 0 {name=l168 lab=servo_out}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l169 lab=vss}
T {R2 400 kohm, gain 0.2} 1780 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1100 0 0 {name=C2 W=77.5 L=77.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l170 lab=servo_out}
C {devices/lab_pin.sym} 2020 1130 0 0 {name=l171 lab=servo_minus}
T {12 pF, pole 33 kHz} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2280 1100 0 0 {name=M28 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1070 0 0 {name=l253 lab=servo_out}
C {devices/lab_pin.sym} 2260 1100 0 0 {name=l254 lab=tri_hold_hv}
C {devices/lab_pin.sym} 2300 1130 0 0 {name=l255 lab=servo_minus}
C {devices/lab_pin.sym} 2300 1100 0 0 {name=l256 lab=vss}
T {shorts C2 in hold, servo output follows vcm} 2320 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2540 1100 0 0 {name=M29 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1070 0 0 {name=l257 lab=servo_minus}
C {devices/lab_pin.sym} 2520 1100 0 0 {name=l258 lab=hold_b}
C {devices/lab_pin.sym} 2560 1130 0 0 {name=l259 lab=servo_out}
C {devices/lab_pin.sym} 2560 1100 0 0 {name=l260 lab=vdd5}
T {shorts C2 in hold, servo output follows vcm} 2580 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1300 0 0 {name=MB1 L=1 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l172 lab=vdd5}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l173 lab=ib}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l174 lab=B_tail}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l175 lab=vdd5}
T {tail 20 uA} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 460 1300 0 0 {name=MB2 L=1 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 1270 0 0 {name=l176 lab=B_tail}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l177 lab=servo_minus}
C {devices/lab_pin.sym} 480 1330 0 0 {name=l178 lab=B_mirror}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l179 lab=vdd5}
T {input pair, 10 uA} 500 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1300 0 0 {name=MB3 L=1 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l180 lab=B_tail}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l181 lab=vcm}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l182 lab=B_stage}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l183 lab=vdd5}
T {input pair, 10 uA} 760 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1300 0 0 {name=MB4 L=2 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l184 lab=B_mirror}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l185 lab=B_mirror}
C {devices/lab_pin.sym} 1000 1330 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 1000 1300 0 0 {name=l187 lab=vss}
T {mirror load 10 uA} 1020 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1300 0 0 {name=MB5 L=2 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1270 0 0 {name=l188 lab=B_stage}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l189 lab=B_mirror}
C {devices/lab_pin.sym} 1260 1330 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l191 lab=vss}
T {mirror load 10 uA} 1280 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1300 0 0 {name=MB6 L=1 W=15 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l192 lab=servo_out}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l193 lab=B_stage}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l195 lab=vss}
T {60 uA, same density as load} 1540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 1300 0 0 {name=MB7 L=1 W=60 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1270 0 0 {name=l196 lab=vdd5}
C {devices/lab_pin.sym} 1740 1300 0 0 {name=l197 lab=ib}
C {devices/lab_pin.sym} 1780 1330 0 0 {name=l198 lab=servo_out}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l199 lab=vdd5}
T {source 60 uA} 1800 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 1300 0 0 {name=RB1 L=5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l200 lab=B_stage}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l201 lab=B_zero}
C {devices/lab_pin.sym} 2000 1300 0 0 {name=l202 lab=vss}
T {Rz 2.8 kohm} 2040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=CB1 W=31.6 L=31.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l203 lab=servo_out}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l204 lab=B_zero}
T {Cc 2 pF, GBW about 9 MHz} 220 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1500 0 0 {name=Cw_B_tail m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1470 0 0 {name=l205 lab=B_tail}
C {devices/lab_pin.sym} 460 1530 0 0 {name=l206 lab=vss}
T {wire-load estimate} 480 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1500 0 0 {name=Cw_B_mirror m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l207 lab=B_mirror}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l208 lab=vss}
T {wire-load estimate} 740 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1500 0 0 {name=Cw_B_stage m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1470 0 0 {name=l209 lab=B_stage}
C {devices/lab_pin.sym} 980 1530 0 0 {name=l210 lab=vss}
T {wire-load estimate} 1000 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1500 0 0 {name=Cw_B_zero m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 1470 0 0 {name=l211 lab=B_zero}
C {devices/lab_pin.sym} 1240 1530 0 0 {name=l212 lab=vss}
T {wire-load estimate} 1260 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1500 0 0 {name=Cw_ib m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l213 lab=ib}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l214 lab=vss}
T {wire-load estimate} 1520 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 1500 0 0 {name=Cw_hold_b m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1470 0 0 {name=l215 lab=hold_b}
C {devices/lab_pin.sym} 1760 1530 0 0 {name=l216 lab=vss}
T {wire-load estimate} 1780 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 1500 0 0 {name=Cw_reset m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l217 lab=reset}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l218 lab=vss}
T {wire-load estimate} 2040 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1700 0 0 {name=Cw_reset_mid m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l219 lab=reset_mid}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l220 lab=vss}
T {wire-load estimate} 220 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1700 0 0 {name=Cw_half m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1670 0 0 {name=l221 lab=half}
C {devices/lab_pin.sym} 460 1730 0 0 {name=l222 lab=vss}
T {wire-load estimate} 480 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1700 0 0 {name=Cw_half_b m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1670 0 0 {name=l223 lab=half_b}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l224 lab=vss}
T {wire-load estimate} 740 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1700 0 0 {name=Cw_half_mid m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1670 0 0 {name=l225 lab=half_mid}
C {devices/lab_pin.sym} 980 1730 0 0 {name=l226 lab=vss}
T {wire-load estimate} 1000 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1700 0 0 {name=Cw_half_b_mid m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 1670 0 0 {name=l227 lab=half_b_mid}
C {devices/lab_pin.sym} 1240 1730 0 0 {name=l228 lab=vss}
T {wire-load estimate} 1260 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1700 0 0 {name=Cw_drive_p m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1670 0 0 {name=l229 lab=drive_p}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l230 lab=vss}
T {wire-load estimate} 1520 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 1700 0 0 {name=Cw_drive_n m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1670 0 0 {name=l231 lab=drive_n}
C {devices/lab_pin.sym} 1760 1730 0 0 {name=l232 lab=vss}
T {wire-load estimate} 1780 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 1700 0 0 {name=Cw_drive m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l233 lab=drive}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l234 lab=vss}
T {wire-load estimate} 2040 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1900 0 0 {name=Cw_ramp_mid m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1870 0 0 {name=l235 lab=ramp_mid}
C {devices/lab_pin.sym} 200 1930 0 0 {name=l236 lab=vss}
T {wire-load estimate} 220 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 1900 0 0 {name=Cw_sum m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 1870 0 0 {name=l237 lab=sum}
C {devices/lab_pin.sym} 460 1930 0 0 {name=l238 lab=vss}
T {wire-load estimate} 480 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1900 0 0 {name=Cw_int_minus m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 1870 0 0 {name=l239 lab=int_minus}
C {devices/lab_pin.sym} 720 1930 0 0 {name=l240 lab=vss}
T {wire-load estimate} 740 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 1900 0 0 {name=Cw_int_plus m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 1870 0 0 {name=l241 lab=int_plus}
C {devices/lab_pin.sym} 980 1930 0 0 {name=l242 lab=vss}
T {wire-load estimate} 1000 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1900 0 0 {name=Cw_servo_in m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 1870 0 0 {name=l243 lab=servo_in}
C {devices/lab_pin.sym} 1240 1930 0 0 {name=l244 lab=vss}
T {wire-load estimate} 1260 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1900 0 0 {name=Cw_servo_minus m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1870 0 0 {name=l245 lab=servo_minus}
C {devices/lab_pin.sym} 1500 1930 0 0 {name=l246 lab=vss}
T {wire-load estimate} 1520 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 1900 0 0 {name=Cw_servo_fb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1760 1870 0 0 {name=l247 lab=servo_fb}
C {devices/lab_pin.sym} 1760 1930 0 0 {name=l248 lab=vss}
T {wire-load estimate} 1780 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 1900 0 0 {name=Cw_servo_out m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 1870 0 0 {name=l249 lab=servo_out}
C {devices/lab_pin.sym} 2020 1930 0 0 {name=l250 lab=vss}
T {wire-load estimate} 2040 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2100 0 0 {name=Cw_tri m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2070 0 0 {name=l251 lab=tri}
C {devices/lab_pin.sym} 200 2130 0 0 {name=l252 lab=vss}
T {wire-load estimate} 220 2140 0 0 0.2 0.2 {}
