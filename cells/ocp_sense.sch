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
T {BIAS} -60 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MR0 L=4 W=80 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {iref input diode, 10 fingers of 1 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MR2 L=4 W=80 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {amplifier bias 10 uA} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MR3 L=4 W=80 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {reference bias 10 uA} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MR4 L=4 W=80 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {comparator bias 10 uA} 640 40 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=vdd5}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd5}
N -20 0 -20 -45 {lab=iref}
N 220 -30 220 -60 {lab=vdd5}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 lab=vdd5}
N 180 0 180 -45 {lab=iref}
N 420 -30 420 -60 {lab=vdd5}
C {devices/lab_pin.sym} 420 0 0 1 {name=l3 lab=vdd5}
N 380 0 380 -45 {lab=iref}
N 620 -30 620 -60 {lab=vdd5}
C {devices/lab_pin.sym} 620 0 0 1 {name=l4 lab=vdd5}
N 580 0 580 -45 {lab=iref}
N 20 -60 220 -60 {lab=vdd5}
N 220 -60 420 -60 {lab=vdd5}
N 420 -60 620 -60 {lab=vdd5}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l5 lab=vdd5}
N -40 -45 -20 -45 {lab=iref}
N -20 -45 180 -45 {lab=iref}
N 180 -45 380 -45 {lab=iref}
N 380 -45 580 -45 {lab=iref}
N 20 30 20 60 {lab=iref}
N 20 60 -40 60 {lab=iref}
N -40 60 -40 -45 {lab=iref}
C {devices/lab_pin.sym} -40 60 0 0 {name=l6 lab=iref}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 160 0 0 {name=MNB L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {bias diode, 10 fingers of 1 uA} 240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 160 0 0 {name=MNBC L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {reference diode, no switching drain on it} 440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 160 0 0 {name=MNBS L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {comparator diode, keeps its kick off the reference} 640 200 0 0 0.2 0.2 {}
N 220 30 220 80 {lab=nbias}
N 220 80 220 130 {lab=nbias}
N 220 80 180 80 {lab=nbias}
N 180 80 180 160 {lab=nbias}
C {devices/lab_pin.sym} 180 80 0 0 {name=l7 lab=nbias}
N 220 190 220 220 {lab=vss}
C {devices/lab_pin.sym} 220 160 0 1 {name=l8 lab=vss}
N 420 30 420 80 {lab=nbias_cmp}
N 420 80 380 80 {lab=nbias_cmp}
N 380 80 380 160 {lab=nbias_cmp}
C {devices/lab_pin.sym} 380 80 0 0 {name=l9 lab=nbias_cmp}
N 420 190 420 220 {lab=vss}
C {devices/lab_pin.sym} 420 160 0 1 {name=l10 lab=vss}
N 620 30 620 80 {lab=nbias_sw}
N 620 80 620 130 {lab=nbias_sw}
N 620 80 580 80 {lab=nbias_sw}
N 580 80 580 160 {lab=nbias_sw}
C {devices/lab_pin.sym} 580 80 0 0 {name=l11 lab=nbias_sw}
N 620 190 620 220 {lab=vss}
C {devices/lab_pin.sym} 620 160 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 150 0 0 {name=CBC W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bias decoupling about 200 fF} 520 190 0 0 0.2 0.2 {}
N 500 120 500 100 {lab=nbias_cmp}
N 500 100 420 100 {lab=nbias_cmp}
N 500 180 500 220 {lab=vss}
N 220 220 420 220 {lab=vss}
N 420 220 500 220 {lab=vss}
N 500 220 620 220 {lab=vss}
C {devices/lab_pin.sym} 620 220 0 1 {name=l13 lab=vss}
N 420 80 420 100 {lab=nbias_cmp}
N 420 100 420 130 {lab=nbias_cmp}
T {HOLDING AMPLIFIER, SENSE HELD AT HS_DRAIN} 900 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 100 0 0 {name=MAL1 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 100 0 1 {name=MAL2 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror load} 1130 60 0 0 0.2 0.2 {}
N 1120 70 1120 30 {lab=vdd5}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l14 lab=vdd5}
N 1280 70 1280 30 {lab=vdd5}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l15 lab=vdd5}
N 1120 30 1280 30 {lab=vdd5}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l16 lab=vdd5}
N 1080 100 1080 55 {lab=ad}
N 1320 100 1320 55 {lab=ad}
N 1060 55 1080 55 {lab=ad}
N 1080 55 1320 55 {lab=ad}
C {devices/lab_pin.sym} 1060 55 0 0 {name=l17 lab=ad}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 250 0 0 {name=MA1 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 250 0 1 {name=MA2 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {matched amplifier pair} 1130 290 0 0 0.2 0.2 {}
N 1120 130 1120 160 {lab=ad}
N 1120 160 1120 220 {lab=ad}
N 1120 160 1060 160 {lab=ad}
N 1060 160 1060 55 {lab=ad}
N 1280 130 1280 160 {lab=gate}
N 1280 160 1280 220 {lab=gate}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 360 0 0 {name=MAT L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {amplifier tail 10 uA} 1240 400 0 0 0.2 0.2 {}
N 1120 280 1120 300 {lab=tail}
N 1120 300 1220 300 {lab=tail}
N 1280 280 1280 300 {lab=tail}
N 1280 300 1220 300 {lab=tail}
N 1220 300 1220 330 {lab=tail}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l20 lab=tail}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 1220 360 0 1 {name=l22 lab=vss}
N 1220 390 1220 420 {lab=vss}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 250 0 0 {name=MF1 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 360 0 0 {name=MS1 L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {matched level shift,} 760 200 0 0 0.2 0.2 {}
T {inputs sit near VDD5} 760 215 0 0 0.2 0.2 {}
T {follower sink 10 uA} 760 420 0 0 0.2 0.2 {}
N 970 220 970 190 {lab=vdd5}
C {devices/lab_pin.sym} 970 190 0 1 {name=l24 lab=vdd5}
C {devices/lab_pin.sym} 930 250 0 0 {name=l25 lab=hs_drain}
C {devices/lab_pin.sym} 970 250 0 1 {name=l26 lab=vss}
N 970 280 970 305 {lab=f1}
N 970 305 970 330 {lab=f1}
N 970 305 1040 305 {lab=f1}
N 1040 305 1040 250 {lab=f1}
N 1040 250 1080 250 {lab=f1}
C {devices/lab_pin.sym} 1040 305 0 1 {name=l27 lab=f1}
C {devices/lab_pin.sym} 930 360 0 0 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 970 360 0 1 {name=l29 lab=vss}
N 970 390 970 420 {lab=vss}
C {devices/lab_pin.sym} 970 420 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1450 250 0 1 {name=MF2 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1450 360 0 1 {name=MS2 L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1430 220 1430 190 {lab=vdd5}
C {devices/lab_pin.sym} 1430 190 0 0 {name=l31 lab=vdd5}
C {devices/lab_pin.sym} 1430 250 0 0 {name=l32 lab=vss}
N 1430 280 1430 305 {lab=f2}
N 1430 305 1430 330 {lab=f2}
N 1430 305 1360 305 {lab=f2}
N 1360 305 1360 250 {lab=f2}
N 1360 250 1320 250 {lab=f2}
C {devices/lab_pin.sym} 1360 305 0 0 {name=l33 lab=f2}
C {devices/lab_pin.sym} 1470 360 0 1 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 1430 360 0 0 {name=l35 lab=vss}
N 1430 390 1430 420 {lab=vss}
C {devices/lab_pin.sym} 1430 420 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1550 150 0 0 {name=RLOOP L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
T {loop test point,} 1570 130 0 0 0.2 0.2 {}
T {carries no DC current} 1570 145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1530 150 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1650 250 0 0 {name=MC L=0.5 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {cascode, 0.55 mA at trip} 1690 290 0 0 0.2 0.2 {}
N 1670 220 1670 190 {lab=sense}
N 1670 190 1670 100 {lab=sense}
N 1670 100 1550 100 {lab=sense}
N 1550 100 1550 120 {lab=sense}
C {devices/lab_pin.sym} 1670 100 0 1 {name=l38 lab=sense}
N 1550 180 1550 250 {lab=sense_gate}
N 1550 250 1470 250 {lab=sense_gate}
C {devices/lab_pin.sym} 1550 250 0 1 {name=l39 lab=sense_gate}
C {devices/lab_pin.sym} 1670 250 0 1 {name=l40 lab=vdd5}
N 1670 280 1670 310 {lab=md}
C {devices/lab_pin.sym} 1670 310 0 1 {name=l41 lab=md}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1750 60 0 0 {name=MPU L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {parks the cascode off while HS is off} 1790 100 0 0 0.2 0.2 {}
N 1770 30 1770 0 {lab=vdd5}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l42 lab=vdd5}
C {devices/lab_pin.sym} 1770 60 0 1 {name=l43 lab=vdd5}
C {devices/lab_pin.sym} 1730 60 0 0 {name=l44 lab=hs_on_late}
N 1280 160 1600 160 {lab=gate}
N 1600 160 1600 250 {lab=gate}
N 1600 250 1630 250 {lab=gate}
N 1770 90 1770 160 {lab=gate}
N 1770 160 1600 160 {lab=gate}
C {devices/lab_pin.sym} 1600 160 0 0 {name=l45 lab=gate}
T {SENSE MIRROR, HOLD AND HOLD BIAS} 1960 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 350 0 0 {name=MD L=2 W=80 nf=20 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {sense diode, 20 units} 2040 400 0 0 0.2 0.2 {}
N 2020 270 2020 300 {lab=md}
N 2020 300 2020 320 {lab=md}
N 2020 300 1960 300 {lab=md}
N 1960 300 1960 350 {lab=md}
N 1960 350 1980 350 {lab=md}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l46 lab=md}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l47 lab=vss}
N 2020 380 2020 420 {lab=vss}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 380 0 0 {name=CMD W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {md filter about 5 pF, so the} 1720 440 0 0 0.2 0.2 {}
T {sense current's fall on the HS} 1720 455 0 0 0.2 0.2 {}
T {gate edge barely reaches mg} 1720 470 0 0 0.2 0.2 {}
N 1960 300 1900 300 {lab=md}
N 1900 300 1900 350 {lab=md}
C {devices/lab_pin.sym} 1900 410 0 1 {name=l199 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2150 350 0 0 {name=MH L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {hold switch,} 2190 330 0 0 0.2 0.2 {}
T {opens at HS turn-off} 2190 345 0 0 0.2 0.2 {}
N 2020 270 2170 270 {lab=md}
N 2170 270 2170 320 {lab=md}
C {devices/lab_pin.sym} 2130 350 0 0 {name=l49 lab=hs_on}
C {devices/lab_pin.sym} 2170 350 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 480 0 0 {name=CH W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {hold capacitor about 1 pF} 2270 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 450 0 0 {name=MM L=2 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {one unit,} 2440 470 0 0 0.2 0.2 {}
T {sense current / 20} 2440 485 0 0 0.2 0.2 {}
N 2170 380 2170 420 {lab=mg}
N 2170 420 2250 420 {lab=mg}
N 2250 420 2250 450 {lab=mg}
N 2250 420 2340 420 {lab=mg}
N 2340 420 2340 450 {lab=mg}
N 2340 450 2380 450 {lab=mg}
C {devices/lab_pin.sym} 2340 420 0 1 {name=l51 lab=mg}
C {devices/lab_pin.sym} 2250 510 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 480 0 0 {name=MHD L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {half-size dummy takes} 1900 560 0 0 0.2 0.2 {}
T {back the switch charge} 1900 575 0 0 0.2 0.2 {}
N 2120 450 2120 420 {lab=mg}
N 2120 420 2170 420 {lab=mg}
N 2120 510 2120 540 {lab=mg}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l53 lab=mg}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l54 lab=hs_onb}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l56 lab=vss}
N 2420 480 2420 510 {lab=vss}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2420 330 0 0 {name=R1 L=86 model=res_high_po_0p69 spiceprefix=X mult=1}
T {sense load,} 2440 300 0 0 0.2 0.2 {}
T {about 1 V at trip} 2440 315 0 0 0.2 0.2 {}
N 2420 300 2420 280 {lab=vdd5}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l58 lab=vdd5}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l59 lab=vss}
N 2420 360 2420 390 {lab=v1}
N 2420 390 2420 420 {lab=v1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 450 0 0 {name=MHBS L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2750 450 0 0 {name=MHBD L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 570 0 0 {name=MHB L=4 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 2420 390 2520 390 {lab=v1}
N 2520 390 2620 390 {lab=v1}
N 2620 390 2620 420 {lab=v1}
C {devices/lab_pin.sym} 2520 390 0 1 {name=l60 lab=v1}
N 2770 420 2770 390 {lab=vdd5}
C {devices/lab_pin.sym} 2770 390 0 1 {name=l61 lab=vdd5}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l62 lab=hs_onb}
C {devices/lab_pin.sym} 2730 450 0 0 {name=l63 lab=hs_on}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2770 450 0 1 {name=l65 lab=vss}
N 2620 480 2620 510 {lab=hbs}
N 2620 510 2720 510 {lab=hbs}
N 2720 510 2720 540 {lab=hbs}
N 2770 480 2770 510 {lab=hbs}
N 2770 510 2720 510 {lab=hbs}
C {devices/lab_pin.sym} 2720 510 0 0 {name=l66 lab=hbs}
C {devices/lab_pin.sym} 2680 570 0 0 {name=l67 lab=nbias_cmp}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l68 lab=vss}
N 2720 600 2720 630 {lab=vss}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l69 lab=vss}
T {0.5 uA, 2 % of the reference, joins the} 2800 560 0 0 0.2 0.2 {}
T {mirrored sense current while HS is off,} 2800 575 0 0 0.2 0.2 {}
T {so the held decision leans toward trip} 2800 590 0 0 0.2 0.2 {}
T {steered, not switched, so that the} 2800 440 0 0 0.2 0.2 {}
T {drain of MHB stays put at turn-off} 2800 455 0 0 0.2 0.2 {}
T {TRIP REFERENCE} 1960 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2020 820 0 0 {name=R2 L=86 model=res_high_po_0p69 spiceprefix=X mult=1}
T {reference load, matches R1} 2040 800 0 0 0.2 0.2 {}
N 2020 790 2020 770 {lab=vdd5}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l70 lab=vdd5}
C {devices/lab_pin.sym} 2000 820 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 960 0 0 {name=MREF L=4 W=100 nf=25 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {trip reference 25 uA} 2040 1000 0 0 0.2 0.2 {}
N 2020 850 2020 890 {lab=v2}
N 2020 890 2020 930 {lab=v2}
N 2020 890 2100 890 {lab=v2}
C {devices/lab_pin.sym} 2100 890 0 1 {name=l72 lab=v2}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l73 lab=nbias_cmp}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l74 lab=vss}
N 2020 990 2020 1020 {lab=vss}
C {devices/lab_pin.sym} 2020 1020 0 1 {name=l75 lab=vss}
T {CURRENT COMPARATOR} 2300 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 850 0 0 {name=MQL1 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 850 0 1 {name=MQL2 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {mirror load} 2440 800 0 0 0.2 0.2 {}
N 2420 820 2420 790 {lab=vdd5}
C {devices/lab_pin.sym} 2420 850 0 1 {name=l76 lab=vdd5}
N 2580 820 2580 790 {lab=vdd5}
C {devices/lab_pin.sym} 2580 850 0 0 {name=l77 lab=vdd5}
N 2420 790 2580 790 {lab=vdd5}
C {devices/lab_pin.sym} 2420 790 0 0 {name=l78 lab=vdd5}
N 2380 850 2380 805 {lab=qd}
N 2620 850 2620 805 {lab=qd}
N 2360 805 2380 805 {lab=qd}
N 2380 805 2620 805 {lab=qd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 970 0 0 {name=MQ1 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 970 0 1 {name=MQ2 L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {matched comparator pair} 2430 1010 0 0 0.2 0.2 {}
N 2420 880 2420 910 {lab=qd}
N 2420 910 2420 940 {lab=qd}
N 2420 910 2360 910 {lab=qd}
N 2360 910 2360 805 {lab=qd}
C {devices/lab_pin.sym} 2360 910 0 0 {name=l79 lab=qd}
N 2580 880 2580 910 {lab=q1}
N 2580 910 2580 940 {lab=q1}
C {devices/lab_pin.sym} 2380 970 0 0 {name=l80 lab=v2}
C {devices/lab_pin.sym} 2620 970 0 1 {name=l81 lab=v1}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 2580 970 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 1080 0 0 {name=MQT L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {comparator tail 10 uA} 2520 1120 0 0 0.2 0.2 {}
N 2420 1000 2420 1020 {lab=qtail}
N 2420 1020 2500 1020 {lab=qtail}
N 2580 1000 2580 1020 {lab=qtail}
N 2580 1020 2500 1020 {lab=qtail}
N 2500 1020 2500 1050 {lab=qtail}
C {devices/lab_pin.sym} 2500 1020 0 1 {name=l84 lab=qtail}
C {devices/lab_pin.sym} 2460 1080 0 0 {name=l85 lab=nbias_sw}
C {devices/lab_pin.sym} 2500 1080 0 1 {name=l86 lab=vss}
N 2500 1110 2500 1140 {lab=vss}
C {devices/lab_pin.sym} 2500 1140 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2760 910 0 0 {name=MQ3 L=1 W=8 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {second stage,} 2800 880 0 0 0.2 0.2 {}
T {twice the load density} 2800 895 0 0 0.2 0.2 {}
N 2580 910 2740 910 {lab=q1}
C {devices/lab_pin.sym} 2580 910 0 1 {name=l88 lab=q1}
N 2780 880 2780 850 {lab=vdd5}
C {devices/lab_pin.sym} 2780 850 0 1 {name=l89 lab=vdd5}
C {devices/lab_pin.sym} 2780 910 0 1 {name=l90 lab=vdd5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2760 1040 0 0 {name=MQ3S L=4 W=40 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {second stage sink 10 uA} 2800 1080 0 0 0.2 0.2 {}
N 2780 940 2780 975 {lab=cmp}
N 2780 975 2780 1010 {lab=cmp}
N 2780 975 2860 975 {lab=cmp}
C {devices/lab_pin.sym} 2860 975 0 1 {name=l91 lab=cmp}
C {devices/lab_pin.sym} 2740 1040 0 0 {name=l92 lab=nbias_sw}
C {devices/lab_pin.sym} 2780 1040 0 1 {name=l93 lab=vss}
N 2780 1070 2780 1100 {lab=vss}
C {devices/lab_pin.sym} 2780 1100 0 1 {name=l94 lab=vss}
T {HS STATE FROM GP, BLANKING AND HOLD WINDOW} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 650 0 0 {name=MGP L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 750 0 0 {name=MGN L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 120 620 120 600 {lab=vdd5}
C {devices/lab_pin.sym} 120 600 0 1 {name=l95 lab=vdd5}
C {devices/lab_pin.sym} 120 650 0 1 {name=l96 lab=vdd5}
N 120 780 120 800 {lab=vss}
C {devices/lab_pin.sym} 120 800 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 120 750 0 1 {name=l98 lab=vss}
N 80 650 80 700 {lab=gp}
N 80 700 80 750 {lab=gp}
N 120 680 120 700 {lab=hs_on}
N 120 700 120 720 {lab=hs_on}
T {MGP weak, so hold starts early on the gp edge} 0 560 0 0 0.2 0.2 {}
T {MGN strong, threshold near 1.3 V} 0 575 0 0 0.2 0.2 {}
N 20 700 80 700 {lab=gp}
C {devices/lab_pin.sym} 20 700 0 0 {name=l99 lab=gp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 650 0 0 {name=MKP1 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 750 0 0 {name=MKN1 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 320 620 320 600 {lab=vdd5}
C {devices/lab_pin.sym} 320 600 0 1 {name=l100 lab=vdd5}
C {devices/lab_pin.sym} 320 650 0 1 {name=l101 lab=vdd5}
N 320 780 320 800 {lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 320 750 0 1 {name=l103 lab=vss}
N 280 650 280 700 {lab=hs_on}
N 280 700 280 750 {lab=hs_on}
N 320 680 320 700 {lab=hs_onb}
N 320 700 320 720 {lab=hs_onb}
T {L 2, so hs_onb follows hs_on by a few ns} 250 840 0 0 0.2 0.2 {}
N 120 700 200 700 {lab=hs_on}
N 200 700 280 700 {lab=hs_on}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 650 0 0 {name=MKP2 L=2 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 750 0 0 {name=MKN2 L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 520 620 520 600 {lab=vdd5}
C {devices/lab_pin.sym} 520 600 0 1 {name=l104 lab=vdd5}
C {devices/lab_pin.sym} 520 650 0 1 {name=l105 lab=vdd5}
N 520 780 520 800 {lab=vss}
C {devices/lab_pin.sym} 520 800 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 520 750 0 1 {name=l107 lab=vss}
N 480 650 480 700 {lab=hs_onb}
N 480 700 480 750 {lab=hs_onb}
N 520 680 520 700 {lab=hs_on_late}
N 520 700 520 720 {lab=hs_on_late}
T {parks the cascode after the hold switch opens} 450 880 0 0 0.2 0.2 {}
N 320 700 400 700 {lab=hs_onb}
N 400 700 480 700 {lab=hs_onb}
C {devices/lab_pin.sym} 400 700 0 1 {name=l108 lab=hs_onb}
N 520 700 600 700 {lab=hs_on_late}
C {devices/lab_pin.sym} 600 700 0 1 {name=l109 lab=hs_on_late}
C {devices/lab_pin.sym} 200 700 0 1 {name=l110 lab=hs_on}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 960 0 0 {name=RD L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
T {delay R, 150 ns at typical} 230 930 0 0 0.2 0.2 {}
N 200 700 200 930 {lab=hs_on}
C {devices/lab_pin.sym} 180 960 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1080 0 0 {name=CD W=30 L=33 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {delay C about 2 pF} 220 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1110 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 970 0 0 {name=MEP1 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 1070 0 0 {name=MEN1 L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 360 940 360 920 {lab=vdd5}
C {devices/lab_pin.sym} 360 920 0 1 {name=l113 lab=vdd5}
C {devices/lab_pin.sym} 360 970 0 1 {name=l114 lab=vdd5}
N 360 1100 360 1120 {lab=vss}
C {devices/lab_pin.sym} 360 1120 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l116 lab=vss}
N 320 970 320 1020 {lab=rc}
N 320 1020 320 1070 {lab=rc}
N 360 1000 360 1020 {lab=enb}
N 360 1020 360 1040 {lab=enb}
T {delay threshold} 380 1000 0 0 0.2 0.2 {}
N 200 990 200 1020 {lab=rc}
N 200 1020 200 1050 {lab=rc}
N 200 1020 320 1020 {lab=rc}
C {devices/lab_pin.sym} 200 1020 0 0 {name=l117 lab=rc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 970 0 0 {name=MEP2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1070 0 0 {name=MEN2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 540 940 540 920 {lab=vdd5}
C {devices/lab_pin.sym} 540 920 0 1 {name=l118 lab=vdd5}
C {devices/lab_pin.sym} 540 970 0 1 {name=l119 lab=vdd5}
N 540 1100 540 1120 {lab=vss}
C {devices/lab_pin.sym} 540 1120 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l121 lab=vss}
N 500 970 500 1020 {lab=enb}
N 500 1020 500 1070 {lab=enb}
N 540 1000 540 1020 {lab=en}
N 540 1020 540 1040 {lab=en}
T {enable, HS on delayed both ways} 470 1200 0 0 0.2 0.2 {}
N 360 1020 430 1020 {lab=enb}
N 430 1020 500 1020 {lab=enb}
C {devices/lab_pin.sym} 430 1020 0 1 {name=l122 lab=enb}
N 540 1020 620 1020 {lab=en}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l123 lab=en}
T {TRIP GATE AND OUTPUT} 800 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 650 0 0 {name=MOP L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 750 0 0 {name=MON L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 920 620 920 600 {lab=vdd5}
C {devices/lab_pin.sym} 920 600 0 1 {name=l124 lab=vdd5}
C {devices/lab_pin.sym} 920 650 0 1 {name=l125 lab=vdd5}
N 920 780 920 800 {lab=vss}
C {devices/lab_pin.sym} 920 800 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 920 750 0 1 {name=l127 lab=vss}
N 880 650 880 700 {lab=cmp}
N 880 700 880 750 {lab=cmp}
N 920 680 920 700 {lab=over}
N 920 700 920 720 {lab=over}
T {current comparator threshold} 820 860 0 0 0.2 0.2 {}
N 840 700 880 700 {lab=cmp}
C {devices/lab_pin.sym} 840 700 0 0 {name=l128 lab=cmp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 650 0 0 {name=MNP1 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1220 650 0 0 {name=MNP2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 780 0 0 {name=MNN1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 890 0 0 {name=MNN2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {trip gate, over and en} 1120 960 0 0 0.2 0.2 {}
N 1100 620 1100 600 {lab=vdd5}
C {devices/lab_pin.sym} 1100 650 0 1 {name=l129 lab=vdd5}
N 1240 620 1240 600 {lab=vdd5}
C {devices/lab_pin.sym} 1240 650 0 1 {name=l130 lab=vdd5}
N 1100 600 1240 600 {lab=vdd5}
C {devices/lab_pin.sym} 1240 600 0 1 {name=l131 lab=vdd5}
N 920 700 1020 700 {lab=over}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l132 lab=over}
N 1020 700 1020 650 {lab=over}
N 1020 650 1060 650 {lab=over}
N 1020 700 1020 780 {lab=over}
N 1020 780 1060 780 {lab=over}
N 1100 680 1100 700 {lab=tripn}
N 1100 700 1100 750 {lab=tripn}
N 1240 680 1240 700 {lab=tripn}
N 1240 700 1100 700 {lab=tripn}
C {devices/lab_pin.sym} 1200 650 0 0 {name=l133 lab=en}
C {devices/lab_pin.sym} 1060 890 0 0 {name=l134 lab=en}
N 1100 810 1100 835 {lab=nx}
N 1100 835 1100 860 {lab=nx}
C {devices/lab_pin.sym} 1100 835 0 1 {name=l135 lab=nx}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} 1100 890 0 1 {name=l137 lab=vss}
N 1100 920 1100 950 {lab=vss}
C {devices/lab_pin.sym} 1100 950 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 650 0 0 {name=MLP L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 750 0 0 {name=MLN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1420 620 1420 600 {lab=vdd18}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l139 lab=vdd18}
C {devices/lab_pin.sym} 1420 650 0 1 {name=l140 lab=vdd18}
N 1420 780 1420 800 {lab=vss}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l142 lab=vss}
N 1380 650 1380 700 {lab=tripn}
N 1380 700 1380 750 {lab=tripn}
N 1420 680 1420 700 {lab=trip18}
N 1420 700 1420 720 {lab=trip18}
T {level down, thick gate takes 5 V} 1330 880 0 0 0.2 0.2 {}
N 1240 700 1380 700 {lab=tripn}
C {devices/lab_pin.sym} 1240 700 0 1 {name=l143 lab=tripn}
C {sky130_fd_pr/pfet_01v8.sym} 1560 650 0 0 {name=MB1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 750 0 0 {name=MB1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1580 620 1580 600 {lab=vdd18}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l144 lab=vdd18}
C {devices/lab_pin.sym} 1580 650 0 1 {name=l145 lab=vdd18}
N 1580 780 1580 800 {lab=vss}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l147 lab=vss}
N 1540 650 1540 700 {lab=trip18}
N 1540 700 1540 750 {lab=trip18}
N 1580 680 1580 700 {lab=tripb}
N 1580 700 1580 720 {lab=tripb}
T {1.8 V buffer} 1530 880 0 0 0.2 0.2 {}
N 1420 700 1480 700 {lab=trip18}
N 1480 700 1540 700 {lab=trip18}
C {devices/lab_pin.sym} 1480 700 0 1 {name=l148 lab=trip18}
C {sky130_fd_pr/pfet_01v8.sym} 1720 650 0 0 {name=MB2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 750 0 0 {name=MB2N L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 1740 620 1740 600 {lab=vdd18}
C {devices/lab_pin.sym} 1740 600 0 1 {name=l149 lab=vdd18}
C {devices/lab_pin.sym} 1740 650 0 1 {name=l150 lab=vdd18}
N 1740 780 1740 800 {lab=vss}
C {devices/lab_pin.sym} 1740 800 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1740 750 0 1 {name=l152 lab=vss}
N 1700 650 1700 700 {lab=tripb}
N 1700 700 1700 750 {lab=tripb}
N 1740 680 1740 700 {lab=trip}
N 1740 700 1740 720 {lab=trip}
T {drives the controller input, N in 0.5 um fingers} 1690 880 0 0 0.2 0.2 {}
N 1580 700 1640 700 {lab=tripb}
N 1640 700 1700 700 {lab=tripb}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l153 lab=tripb}
N 1740 700 1800 700 {lab=trip}
C {devices/lab_pin.sym} 1800 700 0 1 {name=l154 lab=trip}
T {WIRE LOADS, 0.2 FF PER UM OF ESTIMATED ROUTE} 0 1300 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1440 0 0 {name=Cw_qd value=10f m=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l155 lab=qd}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l156 lab=vss}
C {devices/capa.sym} 100 1440 0 0 {name=Cw_q1 value=10f m=1}
C {devices/lab_pin.sym} 100 1410 0 0 {name=l157 lab=q1}
C {devices/lab_pin.sym} 100 1470 0 0 {name=l158 lab=vss}
C {devices/capa.sym} 200 1440 0 0 {name=Cw_qtail value=10f m=1}
C {devices/lab_pin.sym} 200 1410 0 0 {name=l159 lab=qtail}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l160 lab=vss}
C {devices/capa.sym} 300 1440 0 0 {name=Cw_v1 value=10f m=1}
C {devices/lab_pin.sym} 300 1410 0 0 {name=l161 lab=v1}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l162 lab=vss}
C {devices/capa.sym} 400 1440 0 0 {name=Cw_v2 value=10f m=1}
C {devices/lab_pin.sym} 400 1410 0 0 {name=l163 lab=v2}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l164 lab=vss}
C {devices/capa.sym} 500 1440 0 0 {name=Cw_nbias value=10f m=1}
C {devices/lab_pin.sym} 500 1410 0 0 {name=l165 lab=nbias}
C {devices/lab_pin.sym} 500 1470 0 0 {name=l166 lab=vss}
C {devices/capa.sym} 600 1440 0 0 {name=Cw_nbias_cmp value=10f m=1}
C {devices/lab_pin.sym} 600 1410 0 0 {name=l167 lab=nbias_cmp}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 700 1440 0 0 {name=Cw_nbias_sw value=10f m=1}
C {devices/lab_pin.sym} 700 1410 0 0 {name=l169 lab=nbias_sw}
C {devices/lab_pin.sym} 700 1470 0 0 {name=l170 lab=vss}
C {devices/capa.sym} 800 1440 0 0 {name=Cw_f1 value=10f m=1}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l171 lab=f1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l172 lab=vss}
C {devices/capa.sym} 900 1440 0 0 {name=Cw_f2 value=10f m=1}
C {devices/lab_pin.sym} 900 1410 0 0 {name=l173 lab=f2}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l174 lab=vss}
C {devices/capa.sym} 1000 1440 0 0 {name=Cw_tail value=10f m=1}
C {devices/lab_pin.sym} 1000 1410 0 0 {name=l175 lab=tail}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l176 lab=vss}
C {devices/capa.sym} 1100 1440 0 0 {name=Cw_ad value=10f m=1}
C {devices/lab_pin.sym} 1100 1410 0 0 {name=l177 lab=ad}
C {devices/lab_pin.sym} 1100 1470 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 1200 1440 0 0 {name=Cw_gate value=10f m=1}
C {devices/lab_pin.sym} 1200 1410 0 0 {name=l179 lab=gate}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 1300 1440 0 0 {name=Cw_md value=10f m=1}
C {devices/lab_pin.sym} 1300 1410 0 0 {name=l181 lab=md}
C {devices/lab_pin.sym} 1300 1470 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 1400 1440 0 0 {name=Cw_mg value=10f m=1}
C {devices/lab_pin.sym} 1400 1410 0 0 {name=l183 lab=mg}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l184 lab=vss}
C {devices/capa.sym} 1500 1440 0 0 {name=Cw_hbs value=10f m=1}
C {devices/lab_pin.sym} 1500 1410 0 0 {name=l185 lab=hbs}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l186 lab=vss}
C {devices/capa.sym} 1600 1440 0 0 {name=Cw_hs_onb value=10f m=1}
C {devices/lab_pin.sym} 1600 1410 0 0 {name=l187 lab=hs_onb}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 1700 1440 0 0 {name=Cw_hs_on_late value=10f m=1}
C {devices/lab_pin.sym} 1700 1410 0 0 {name=l189 lab=hs_on_late}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l190 lab=vss}
C {devices/capa.sym} 1800 1440 0 0 {name=Cw_cmp value=10f m=1}
C {devices/lab_pin.sym} 1800 1410 0 0 {name=l191 lab=cmp}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l192 lab=vss}
C {devices/capa.sym} 1900 1440 0 0 {name=Cw_hs_on value=10f m=1}
C {devices/lab_pin.sym} 1900 1410 0 0 {name=l193 lab=hs_on}
C {devices/lab_pin.sym} 1900 1470 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 2000 1440 0 0 {name=Cw_rc value=10f m=1}
C {devices/lab_pin.sym} 2000 1410 0 0 {name=l195 lab=rc}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 2100 1440 0 0 {name=Cw_enb value=10f m=1}
C {devices/lab_pin.sym} 2100 1410 0 0 {name=l197 lab=enb}
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l198 lab=vss}
C {devices/capa.sym} 2200 1440 0 0 {name=Cw_en value=10f m=1}
C {devices/lab_pin.sym} 2200 1410 0 0 {name=l199 lab=en}
C {devices/lab_pin.sym} 2200 1470 0 0 {name=l200 lab=vss}
C {devices/capa.sym} 2300 1440 0 0 {name=Cw_over value=10f m=1}
C {devices/lab_pin.sym} 2300 1410 0 0 {name=l201 lab=over}
C {devices/lab_pin.sym} 2300 1470 0 0 {name=l202 lab=vss}
C {devices/capa.sym} 2400 1440 0 0 {name=Cw_tripn value=10f m=1}
C {devices/lab_pin.sym} 2400 1410 0 0 {name=l203 lab=tripn}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l204 lab=vss}
C {devices/capa.sym} 2500 1440 0 0 {name=Cw_nx value=10f m=1}
C {devices/lab_pin.sym} 2500 1410 0 0 {name=l205 lab=nx}
C {devices/lab_pin.sym} 2500 1470 0 0 {name=l206 lab=vss}
C {devices/capa.sym} 2600 1440 0 0 {name=Cw_trip18 value=10f m=1}
C {devices/lab_pin.sym} 2600 1410 0 0 {name=l207 lab=trip18}
C {devices/lab_pin.sym} 2600 1470 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 2700 1440 0 0 {name=Cw_tripb value=10f m=1}
C {devices/lab_pin.sym} 2700 1410 0 0 {name=l209 lab=tripb}
C {devices/lab_pin.sym} 2700 1470 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 2800 1440 0 0 {name=Cw_sense_gate value=10f m=1}
C {devices/lab_pin.sym} 2800 1410 0 0 {name=l211 lab=sense_gate}
C {devices/lab_pin.sym} 2800 1470 0 0 {name=l212 lab=vss}
T {each net about 50 um, 10 fF} 0 1510 0 0 0.2 0.2 {}
