v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=vdd5}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=vdd18}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -300 -320 0 0 {name=p4 lab=sense}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=hs_drain}
C {devices/ipin.sym} -300 -280 0 0 {name=p6 lab=gp}
C {devices/iopin.sym} -300 -260 0 0 {name=p7 lab=iref}
C {devices/opin.sym} -300 -240 0 0 {name=p8 lab=trip}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=MR0 L=4 W=80 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 220 70 0 0 {name=l3 lab=vdd5}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd5}
T {iref input diode, 10 fingers of 1 uA} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 100 0 0 {name=MR2 L=4 W=80 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 0 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 540 70 0 0 {name=l7 lab=vdd5}
C {devices/lab_pin.sym} 540 100 0 0 {name=l8 lab=vdd5}
T {bias 10 uA} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 100 0 0 {name=MNB L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 70 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 820 100 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 860 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 100 0 0 {name=l12 lab=vss}
T {bias diode, 10 fingers of 1 uA} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 100 0 0 {name=MS1 L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 0 {name=l13 lab=f1}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l16 lab=vss}
T {follower sink 10 uA} 1200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 100 0 0 {name=MS2 L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l17 lab=f2}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l20 lab=vss}
T {follower sink 10 uA} 1520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MAT L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l24 lab=vss}
T {amplifier tail 10 uA} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 100 0 0 {name=MR3 L=4 W=80 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 130 0 0 {name=l25 lab=nbias_cmp}
C {devices/lab_pin.sym} 2100 100 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 2140 70 0 0 {name=l27 lab=vdd5}
C {devices/lab_pin.sym} 2140 100 0 0 {name=l28 lab=vdd5}
T {trip comparator bias 10 uA} 2160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 100 0 0 {name=MNBC L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 70 0 0 {name=l29 lab=nbias_cmp}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l30 lab=nbias_cmp}
C {devices/lab_pin.sym} 2460 130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2460 100 0 0 {name=l32 lab=vss}
T {own diode, away from the followers that see hs_drain below ground} 2480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 320 0 0 {name=CBC W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 290 0 0 {name=l33 lab=nbias_cmp}
C {devices/lab_pin.sym} 200 350 0 0 {name=l34 lab=vss}
T {bias decoupling about 200 fF} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 320 0 0 {name=MREF L=4 W=100 nf=25 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l35 lab=v2}
C {devices/lab_pin.sym} 500 320 0 0 {name=l36 lab=nbias_cmp}
C {devices/lab_pin.sym} 540 350 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 540 320 0 0 {name=l38 lab=vss}
T {trip reference 25 uA} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 320 0 0 {name=R2 L=86 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 290 0 0 {name=l39 lab=vdd5}
C {devices/lab_pin.sym} 840 350 0 0 {name=l40 lab=v2}
C {devices/lab_pin.sym} 820 320 0 0 {name=l41 lab=vss}
T {reference load, matches R1} 880 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 320 0 0 {name=MF1 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 290 0 0 {name=l42 lab=vdd5}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l43 lab=hs_drain}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l44 lab=f1}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l45 lab=vss}
T {matched level shift, inputs sit near VDD5} 1200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 320 0 0 {name=MF2 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l46 lab=vdd5}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l47 lab=sense_gate}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l48 lab=f2}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l49 lab=vss}
T {matched level shift, inputs sit near VDD5} 1520 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 320 0 0 {name=RLOOP L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l50 lab=sense}
C {devices/lab_pin.sym} 1800 350 0 0 {name=l51 lab=sense_gate}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l52 lab=vss}
T {loop test point, carries no DC current} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 320 0 0 {name=MA1 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 290 0 0 {name=l53 lab=ad}
C {devices/lab_pin.sym} 2100 320 0 0 {name=l54 lab=f1}
C {devices/lab_pin.sym} 2140 350 0 0 {name=l55 lab=tail}
C {devices/lab_pin.sym} 2140 320 0 0 {name=l56 lab=vss}
T {matched amplifier pair} 2160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 320 0 0 {name=MA2 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 290 0 0 {name=l57 lab=gate}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l58 lab=f2}
C {devices/lab_pin.sym} 2460 350 0 0 {name=l59 lab=tail}
C {devices/lab_pin.sym} 2460 320 0 0 {name=l60 lab=vss}
T {matched amplifier pair} 2480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 540 0 0 {name=MAL1 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l61 lab=ad}
C {devices/lab_pin.sym} 180 540 0 0 {name=l62 lab=ad}
C {devices/lab_pin.sym} 220 510 0 0 {name=l63 lab=vdd5}
C {devices/lab_pin.sym} 220 540 0 0 {name=l64 lab=vdd5}
T {mirror load} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 540 0 0 {name=MAL2 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l65 lab=gate}
C {devices/lab_pin.sym} 500 540 0 0 {name=l66 lab=ad}
C {devices/lab_pin.sym} 540 510 0 0 {name=l67 lab=vdd5}
C {devices/lab_pin.sym} 540 540 0 0 {name=l68 lab=vdd5}
T {mirror load} 560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 540 0 0 {name=MC L=0.5 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l69 lab=md}
C {devices/lab_pin.sym} 820 540 0 0 {name=l70 lab=gate}
C {devices/lab_pin.sym} 860 510 0 0 {name=l71 lab=sense}
C {devices/lab_pin.sym} 860 540 0 0 {name=l72 lab=vdd5}
T {cascode, 0.55 mA at trip} 880 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 540 0 0 {name=MPU L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 570 0 0 {name=l73 lab=gate}
C {devices/lab_pin.sym} 1140 540 0 0 {name=l74 lab=hs_on_late}
C {devices/lab_pin.sym} 1180 510 0 0 {name=l75 lab=vdd5}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l76 lab=vdd5}
T {parks the cascode off while HS is off} 1200 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 540 0 0 {name=MD L=2 W=80 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 510 0 0 {name=l77 lab=md}
C {devices/lab_pin.sym} 1460 540 0 0 {name=l78 lab=md}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1500 540 0 0 {name=l80 lab=vss}
T {sense diode, 20 units} 1520 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 540 0 0 {name=MH L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l81 lab=md}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l82 lab=hs_on}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l83 lab=mg}
C {devices/lab_pin.sym} 1820 540 0 0 {name=l84 lab=vss}
T {hold switch, opens at HS turn-off} 1840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 540 0 0 {name=MHD L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 510 0 0 {name=l85 lab=mg}
C {devices/lab_pin.sym} 2100 540 0 0 {name=l86 lab=hs_onb}
C {devices/lab_pin.sym} 2140 570 0 0 {name=l87 lab=mg}
C {devices/lab_pin.sym} 2140 540 0 0 {name=l88 lab=vss}
T {half-size dummy takes back the switch charge} 2160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 540 0 0 {name=CH W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 510 0 0 {name=l89 lab=mg}
C {devices/lab_pin.sym} 2440 570 0 0 {name=l90 lab=vss}
T {hold capacitor about 1 pF, injection under 0.3 %} 2480 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 760 0 0 {name=MM L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l91 lab=v1}
C {devices/lab_pin.sym} 180 760 0 0 {name=l92 lab=mg}
C {devices/lab_pin.sym} 220 790 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 220 760 0 0 {name=l94 lab=vss}
T {one unit, sense current / 20} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 760 0 0 {name=R1 L=86 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 730 0 0 {name=l95 lab=vdd5}
C {devices/lab_pin.sym} 520 790 0 0 {name=l96 lab=v1}
C {devices/lab_pin.sym} 500 760 0 0 {name=l97 lab=vss}
T {sense load, about 1 V at trip} 560 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 760 0 0 {name=MQT L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 730 0 0 {name=l98 lab=qtail}
C {devices/lab_pin.sym} 820 760 0 0 {name=l99 lab=nbias_cmp}
C {devices/lab_pin.sym} 860 790 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 860 760 0 0 {name=l101 lab=vss}
T {comparator tail 10 uA} 880 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 760 0 0 {name=MQ1 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 730 0 0 {name=l102 lab=qd}
C {devices/lab_pin.sym} 1140 760 0 0 {name=l103 lab=v2}
C {devices/lab_pin.sym} 1180 790 0 0 {name=l104 lab=qtail}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l105 lab=vss}
T {matched comparator pair} 1200 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 760 0 0 {name=MQ2 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l106 lab=q1}
C {devices/lab_pin.sym} 1460 760 0 0 {name=l107 lab=v1}
C {devices/lab_pin.sym} 1500 790 0 0 {name=l108 lab=qtail}
C {devices/lab_pin.sym} 1500 760 0 0 {name=l109 lab=vss}
T {matched comparator pair} 1520 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 760 0 0 {name=MQL1 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l110 lab=qd}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l111 lab=qd}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l112 lab=vdd5}
C {devices/lab_pin.sym} 1820 760 0 0 {name=l113 lab=vdd5}
T {mirror load} 1840 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 760 0 0 {name=MQL2 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 790 0 0 {name=l114 lab=q1}
C {devices/lab_pin.sym} 2100 760 0 0 {name=l115 lab=qd}
C {devices/lab_pin.sym} 2140 730 0 0 {name=l116 lab=vdd5}
C {devices/lab_pin.sym} 2140 760 0 0 {name=l117 lab=vdd5}
T {mirror load} 2160 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 760 0 0 {name=MQ3 L=1 W=8 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 790 0 0 {name=l118 lab=cmp}
C {devices/lab_pin.sym} 2420 760 0 0 {name=l119 lab=q1}
C {devices/lab_pin.sym} 2460 730 0 0 {name=l120 lab=vdd5}
C {devices/lab_pin.sym} 2460 760 0 0 {name=l121 lab=vdd5}
T {second stage, twice the load density} 2480 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 980 0 0 {name=MQ3S L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 0 {name=l122 lab=cmp}
C {devices/lab_pin.sym} 180 980 0 0 {name=l123 lab=nbias_cmp}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 220 980 0 0 {name=l125 lab=vss}
T {second stage sink 10 uA} 240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 980 0 0 {name=MGP L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l126 lab=hs_on}
C {devices/lab_pin.sym} 500 980 0 0 {name=l127 lab=gp}
C {devices/lab_pin.sym} 540 950 0 0 {name=l128 lab=vdd5}
C {devices/lab_pin.sym} 540 980 0 0 {name=l129 lab=vdd5}
T {weak, so hold starts early on the gp edge} 560 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 980 0 0 {name=MGN L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 950 0 0 {name=l130 lab=hs_on}
C {devices/lab_pin.sym} 820 980 0 0 {name=l131 lab=gp}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 860 980 0 0 {name=l133 lab=vss}
T {strong, threshold near 1.3 V} 880 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 980 0 0 {name=MKP1 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1010 0 0 {name=l134 lab=hs_onb}
C {devices/lab_pin.sym} 1140 980 0 0 {name=l135 lab=hs_on}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l136 lab=vdd5}
C {devices/lab_pin.sym} 1180 980 0 0 {name=l137 lab=vdd5}
T {dummy drive, and a few ns of delay} 1200 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 980 0 0 {name=MKN1 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l138 lab=hs_onb}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l139 lab=hs_on}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1500 980 0 0 {name=l141 lab=vss}
T {dummy drive} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 980 0 0 {name=MKP2 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l142 lab=hs_on_late}
C {devices/lab_pin.sym} 1780 980 0 0 {name=l143 lab=hs_onb}
C {devices/lab_pin.sym} 1820 950 0 0 {name=l144 lab=vdd5}
C {devices/lab_pin.sym} 1820 980 0 0 {name=l145 lab=vdd5}
T {parks the cascode after the hold switch opens} 1840 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 980 0 0 {name=MKN2 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 950 0 0 {name=l146 lab=hs_on_late}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l147 lab=hs_onb}
C {devices/lab_pin.sym} 2140 1010 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 2140 980 0 0 {name=l149 lab=vss}
T {parks the cascode after the hold switch opens} 2160 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2440 980 0 0 {name=RD L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 950 0 0 {name=l150 lab=hs_on}
C {devices/lab_pin.sym} 2440 1010 0 0 {name=l151 lab=rc}
C {devices/lab_pin.sym} 2420 980 0 0 {name=l152 lab=vss}
T {delay R, 150 ns at typical} 2480 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CD W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l153 lab=rc}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l154 lab=vss}
T {delay C about 2 pF} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1200 0 0 {name=MEP1 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l155 lab=enb}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l156 lab=rc}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l157 lab=vdd5}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l158 lab=vdd5}
T {delay threshold} 560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1200 0 0 {name=MEN1 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l159 lab=enb}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l160 lab=rc}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l162 lab=vss}
T {delay threshold} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1200 0 0 {name=MEP2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1230 0 0 {name=l163 lab=en}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l164 lab=enb}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l165 lab=vdd5}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l166 lab=vdd5}
T {enable, HS on delayed both ways} 1200 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1200 0 0 {name=MEN2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l167 lab=en}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l168 lab=enb}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l170 lab=vss}
T {enable} 1520 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1200 0 0 {name=MOP L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l171 lab=over}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l172 lab=cmp}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l173 lab=vdd5}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l174 lab=vdd5}
T {current comparator threshold} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 1200 0 0 {name=MON L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1170 0 0 {name=l175 lab=over}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l176 lab=cmp}
C {devices/lab_pin.sym} 2140 1230 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l178 lab=vss}
T {current comparator threshold} 2160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 1200 0 0 {name=MNP1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1230 0 0 {name=l179 lab=tripn}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l180 lab=over}
C {devices/lab_pin.sym} 2460 1170 0 0 {name=l181 lab=vdd5}
C {devices/lab_pin.sym} 2460 1200 0 0 {name=l182 lab=vdd5}
T {trip gate} 2480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1420 0 0 {name=MNP2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1450 0 0 {name=l183 lab=tripn}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l184 lab=en}
C {devices/lab_pin.sym} 220 1390 0 0 {name=l185 lab=vdd5}
C {devices/lab_pin.sym} 220 1420 0 0 {name=l186 lab=vdd5}
T {trip gate} 240 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1420 0 0 {name=MNN1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1390 0 0 {name=l187 lab=tripn}
C {devices/lab_pin.sym} 500 1420 0 0 {name=l188 lab=over}
C {devices/lab_pin.sym} 540 1450 0 0 {name=l189 lab=nx}
C {devices/lab_pin.sym} 540 1420 0 0 {name=l190 lab=vss}
T {trip gate} 560 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1420 0 0 {name=MNN2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1390 0 0 {name=l191 lab=nx}
C {devices/lab_pin.sym} 820 1420 0 0 {name=l192 lab=en}
C {devices/lab_pin.sym} 860 1450 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 860 1420 0 0 {name=l194 lab=vss}
T {trip gate} 880 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 1420 0 0 {name=MLP L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l195 lab=trip18}
C {devices/lab_pin.sym} 1140 1420 0 0 {name=l196 lab=tripn}
C {devices/lab_pin.sym} 1180 1390 0 0 {name=l197 lab=vdd18}
C {devices/lab_pin.sym} 1180 1420 0 0 {name=l198 lab=vdd18}
T {level down, thick gate takes 5 V} 1200 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1420 0 0 {name=MLN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1390 0 0 {name=l199 lab=trip18}
C {devices/lab_pin.sym} 1460 1420 0 0 {name=l200 lab=tripn}
C {devices/lab_pin.sym} 1500 1450 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1500 1420 0 0 {name=l202 lab=vss}
T {level down, thick gate takes 5 V} 1520 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1420 0 0 {name=MB1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1450 0 0 {name=l203 lab=tripb}
C {devices/lab_pin.sym} 1780 1420 0 0 {name=l204 lab=trip18}
C {devices/lab_pin.sym} 1820 1390 0 0 {name=l205 lab=vdd18}
C {devices/lab_pin.sym} 1820 1420 0 0 {name=l206 lab=vdd18}
T {1.8 V buffer} 1840 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1420 0 0 {name=MB1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1390 0 0 {name=l207 lab=tripb}
C {devices/lab_pin.sym} 2100 1420 0 0 {name=l208 lab=trip18}
C {devices/lab_pin.sym} 2140 1450 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 2140 1420 0 0 {name=l210 lab=vss}
T {1.8 V buffer} 2160 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1420 0 0 {name=MB2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1450 0 0 {name=l211 lab=trip}
C {devices/lab_pin.sym} 2420 1420 0 0 {name=l212 lab=tripb}
C {devices/lab_pin.sym} 2460 1390 0 0 {name=l213 lab=vdd18}
C {devices/lab_pin.sym} 2460 1420 0 0 {name=l214 lab=vdd18}
T {drives the controller input} 2480 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1640 0 0 {name=MB2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1610 0 0 {name=l215 lab=trip}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l216 lab=tripb}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 220 1640 0 0 {name=l218 lab=vss}
T {drives the controller input} 240 1680 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1640 0 0 {name=Cw_qd value=10f m=1}
C {devices/lab_pin.sym} 520 1610 0 0 {name=l219 lab=qd}
C {devices/lab_pin.sym} 520 1670 0 0 {name=l220 lab=vss}
T {wire-load estimate, 50 um} 560 1680 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1640 0 0 {name=Cw_q1 value=10f m=1}
C {devices/lab_pin.sym} 840 1610 0 0 {name=l221 lab=q1}
C {devices/lab_pin.sym} 840 1670 0 0 {name=l222 lab=vss}
T {wire-load estimate, 50 um} 880 1680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 1640 0 0 {name=Cw_qtail value=10f m=1}
C {devices/lab_pin.sym} 1160 1610 0 0 {name=l223 lab=qtail}
C {devices/lab_pin.sym} 1160 1670 0 0 {name=l224 lab=vss}
T {wire-load estimate, 50 um} 1200 1680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 1640 0 0 {name=Cw_v1 value=10f m=1}
C {devices/lab_pin.sym} 1480 1610 0 0 {name=l225 lab=v1}
C {devices/lab_pin.sym} 1480 1670 0 0 {name=l226 lab=vss}
T {wire-load estimate, 50 um} 1520 1680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1640 0 0 {name=Cw_v2 value=10f m=1}
C {devices/lab_pin.sym} 1800 1610 0 0 {name=l227 lab=v2}
C {devices/lab_pin.sym} 1800 1670 0 0 {name=l228 lab=vss}
T {wire-load estimate, 50 um} 1840 1680 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 1640 0 0 {name=Cw_nbias value=10f m=1}
C {devices/lab_pin.sym} 2120 1610 0 0 {name=l229 lab=nbias}
C {devices/lab_pin.sym} 2120 1670 0 0 {name=l230 lab=vss}
T {wire-load estimate, 50 um} 2160 1680 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 1640 0 0 {name=Cw_nbias_cmp value=10f m=1}
C {devices/lab_pin.sym} 2440 1610 0 0 {name=l231 lab=nbias_cmp}
C {devices/lab_pin.sym} 2440 1670 0 0 {name=l232 lab=vss}
T {wire-load estimate, 50 um} 2480 1680 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1860 0 0 {name=Cw_f1 value=10f m=1}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l233 lab=f1}
C {devices/lab_pin.sym} 200 1890 0 0 {name=l234 lab=vss}
T {wire-load estimate, 50 um} 240 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1860 0 0 {name=Cw_f2 value=10f m=1}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l235 lab=f2}
C {devices/lab_pin.sym} 520 1890 0 0 {name=l236 lab=vss}
T {wire-load estimate, 50 um} 560 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1860 0 0 {name=Cw_tail value=10f m=1}
C {devices/lab_pin.sym} 840 1830 0 0 {name=l237 lab=tail}
C {devices/lab_pin.sym} 840 1890 0 0 {name=l238 lab=vss}
T {wire-load estimate, 50 um} 880 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 1860 0 0 {name=Cw_ad value=10f m=1}
C {devices/lab_pin.sym} 1160 1830 0 0 {name=l239 lab=ad}
C {devices/lab_pin.sym} 1160 1890 0 0 {name=l240 lab=vss}
T {wire-load estimate, 50 um} 1200 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 1860 0 0 {name=Cw_gate value=10f m=1}
C {devices/lab_pin.sym} 1480 1830 0 0 {name=l241 lab=gate}
C {devices/lab_pin.sym} 1480 1890 0 0 {name=l242 lab=vss}
T {wire-load estimate, 50 um} 1520 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1860 0 0 {name=Cw_md value=10f m=1}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l243 lab=md}
C {devices/lab_pin.sym} 1800 1890 0 0 {name=l244 lab=vss}
T {wire-load estimate, 50 um} 1840 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 1860 0 0 {name=Cw_mg value=10f m=1}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l245 lab=mg}
C {devices/lab_pin.sym} 2120 1890 0 0 {name=l246 lab=vss}
T {wire-load estimate, 50 um} 2160 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 1860 0 0 {name=Cw_hs_onb value=10f m=1}
C {devices/lab_pin.sym} 2440 1830 0 0 {name=l247 lab=hs_onb}
C {devices/lab_pin.sym} 2440 1890 0 0 {name=l248 lab=vss}
T {wire-load estimate, 50 um} 2480 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2080 0 0 {name=Cw_hs_on_late value=10f m=1}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l249 lab=hs_on_late}
C {devices/lab_pin.sym} 200 2110 0 0 {name=l250 lab=vss}
T {wire-load estimate, 50 um} 240 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2080 0 0 {name=Cw_cmp value=10f m=1}
C {devices/lab_pin.sym} 520 2050 0 0 {name=l251 lab=cmp}
C {devices/lab_pin.sym} 520 2110 0 0 {name=l252 lab=vss}
T {wire-load estimate, 50 um} 560 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2080 0 0 {name=Cw_hs_on value=10f m=1}
C {devices/lab_pin.sym} 840 2050 0 0 {name=l253 lab=hs_on}
C {devices/lab_pin.sym} 840 2110 0 0 {name=l254 lab=vss}
T {wire-load estimate, 50 um} 880 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 2080 0 0 {name=Cw_rc value=10f m=1}
C {devices/lab_pin.sym} 1160 2050 0 0 {name=l255 lab=rc}
C {devices/lab_pin.sym} 1160 2110 0 0 {name=l256 lab=vss}
T {wire-load estimate, 50 um} 1200 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 2080 0 0 {name=Cw_enb value=10f m=1}
C {devices/lab_pin.sym} 1480 2050 0 0 {name=l257 lab=enb}
C {devices/lab_pin.sym} 1480 2110 0 0 {name=l258 lab=vss}
T {wire-load estimate, 50 um} 1520 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2080 0 0 {name=Cw_en value=10f m=1}
C {devices/lab_pin.sym} 1800 2050 0 0 {name=l259 lab=en}
C {devices/lab_pin.sym} 1800 2110 0 0 {name=l260 lab=vss}
T {wire-load estimate, 50 um} 1840 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 2080 0 0 {name=Cw_over value=10f m=1}
C {devices/lab_pin.sym} 2120 2050 0 0 {name=l261 lab=over}
C {devices/lab_pin.sym} 2120 2110 0 0 {name=l262 lab=vss}
T {wire-load estimate, 50 um} 2160 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 2080 0 0 {name=Cw_tripn value=10f m=1}
C {devices/lab_pin.sym} 2440 2050 0 0 {name=l263 lab=tripn}
C {devices/lab_pin.sym} 2440 2110 0 0 {name=l264 lab=vss}
T {wire-load estimate, 50 um} 2480 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2300 0 0 {name=Cw_nx value=10f m=1}
C {devices/lab_pin.sym} 200 2270 0 0 {name=l265 lab=nx}
C {devices/lab_pin.sym} 200 2330 0 0 {name=l266 lab=vss}
T {wire-load estimate, 50 um} 240 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2300 0 0 {name=Cw_trip18 value=10f m=1}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l267 lab=trip18}
C {devices/lab_pin.sym} 520 2330 0 0 {name=l268 lab=vss}
T {wire-load estimate, 50 um} 560 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2300 0 0 {name=Cw_tripb value=10f m=1}
C {devices/lab_pin.sym} 840 2270 0 0 {name=l269 lab=tripb}
C {devices/lab_pin.sym} 840 2330 0 0 {name=l270 lab=vss}
T {wire-load estimate, 50 um} 880 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 2300 0 0 {name=Cw_sense_gate value=10f m=1}
C {devices/lab_pin.sym} 1160 2270 0 0 {name=l271 lab=sense_gate}
C {devices/lab_pin.sym} 1160 2330 0 0 {name=l272 lab=vss}
T {wire-load estimate, 50 um} 1200 2340 0 0 0.2 0.2 {}
