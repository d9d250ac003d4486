v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=vdd5}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} -200 -320 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} -200 -300 0 0 {name=p5 lab=out}
C {devices/opin.sym} -200 -280 0 0 {name=p6 lab=hs_drain}
C {devices/iopin.sym} -200 -260 0 0 {name=p7 lab=sense}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=MHS1 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l1 lab=hs_drain}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 lab=gp}
C {devices/lab_pin.sym} 220 70 0 0 {name=l3 lab=hs_source}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd5}
T {HS part 1 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 100 0 0 {name=MHS2 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 0 {name=l5 lab=hs_drain}
C {devices/lab_pin.sym} 480 100 0 1 {name=l6 lab=gp}
C {devices/lab_pin.sym} 520 70 0 0 {name=l7 lab=hs_source}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vdd5}
T {HS part 2 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 100 0 0 {name=MHS3 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l9 lab=hs_drain}
C {devices/lab_pin.sym} 780 100 0 1 {name=l10 lab=gp}
C {devices/lab_pin.sym} 820 70 0 0 {name=l11 lab=hs_source}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vdd5}
T {HS part 3 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 100 0 0 {name=MHS4 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l13 lab=hs_drain}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l14 lab=gp}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l15 lab=hs_source}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vdd5}
T {HS part 4 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 100 0 0 {name=MHS5 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l17 lab=hs_drain}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l18 lab=gp}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l19 lab=hs_source}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l20 lab=vdd5}
T {HS part 5 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 100 0 0 {name=MHS6 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l21 lab=hs_drain}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l22 lab=gp}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l23 lab=hs_source}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vdd5}
T {HS part 6 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=MHS7 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l25 lab=hs_drain}
C {devices/lab_pin.sym} 180 300 0 1 {name=l26 lab=gp}
C {devices/lab_pin.sym} 220 270 0 0 {name=l27 lab=hs_source}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vdd5}
T {HS part 7 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 300 0 0 {name=MHS8 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 330 0 0 {name=l29 lab=hs_drain}
C {devices/lab_pin.sym} 480 300 0 1 {name=l30 lab=gp}
C {devices/lab_pin.sym} 520 270 0 0 {name=l31 lab=hs_source}
C {devices/lab_pin.sym} 520 300 0 0 {name=l32 lab=vdd5}
T {HS part 8 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=MHS9 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 lab=hs_drain}
C {devices/lab_pin.sym} 780 300 0 1 {name=l34 lab=gp}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 lab=hs_source}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd5}
T {HS part 9 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 300 0 0 {name=MHS10 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l37 lab=hs_drain}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l38 lab=gp}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l39 lab=hs_source}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l40 lab=vdd5}
T {HS part 10 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 300 0 0 {name=MHS11 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l41 lab=hs_drain}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l42 lab=gp}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l43 lab=hs_source}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l44 lab=vdd5}
T {HS part 11 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 300 0 0 {name=MHS12 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l45 lab=hs_drain}
C {devices/lab_pin.sym} 1680 300 0 1 {name=l46 lab=gp}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l47 lab=hs_source}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l48 lab=vdd5}
T {HS part 12 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 500 0 0 {name=MHS13 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 0 {name=l49 lab=hs_drain}
C {devices/lab_pin.sym} 180 500 0 1 {name=l50 lab=gp}
C {devices/lab_pin.sym} 220 470 0 0 {name=l51 lab=hs_source}
C {devices/lab_pin.sym} 220 500 0 0 {name=l52 lab=vdd5}
T {HS part 13 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 500 0 0 {name=MHS14 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 530 0 0 {name=l53 lab=hs_drain}
C {devices/lab_pin.sym} 480 500 0 1 {name=l54 lab=gp}
C {devices/lab_pin.sym} 520 470 0 0 {name=l55 lab=hs_source}
C {devices/lab_pin.sym} 520 500 0 0 {name=l56 lab=vdd5}
T {HS part 14 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 500 0 0 {name=MHS15 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 0 {name=l57 lab=hs_drain}
C {devices/lab_pin.sym} 780 500 0 1 {name=l58 lab=gp}
C {devices/lab_pin.sym} 820 470 0 0 {name=l59 lab=hs_source}
C {devices/lab_pin.sym} 820 500 0 0 {name=l60 lab=vdd5}
T {HS part 15 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 500 0 0 {name=MHS16 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l61 lab=hs_drain}
C {devices/lab_pin.sym} 1080 500 0 1 {name=l62 lab=gp}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l63 lab=hs_source}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l64 lab=vdd5}
T {HS part 16 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 500 0 0 {name=MHS17 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l65 lab=hs_drain}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l66 lab=gp}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l67 lab=hs_source}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l68 lab=vdd5}
T {HS part 17 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 500 0 0 {name=MHS18 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l69 lab=hs_drain}
C {devices/lab_pin.sym} 1680 500 0 1 {name=l70 lab=gp}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l71 lab=hs_source}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l72 lab=vdd5}
T {HS part 18 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 700 0 0 {name=MHS19 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l73 lab=hs_drain}
C {devices/lab_pin.sym} 180 700 0 1 {name=l74 lab=gp}
C {devices/lab_pin.sym} 220 670 0 0 {name=l75 lab=hs_source}
C {devices/lab_pin.sym} 220 700 0 0 {name=l76 lab=vdd5}
T {HS part 19 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 700 0 0 {name=MHS20 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 730 0 0 {name=l77 lab=hs_drain}
C {devices/lab_pin.sym} 480 700 0 1 {name=l78 lab=gp}
C {devices/lab_pin.sym} 520 670 0 0 {name=l79 lab=hs_source}
C {devices/lab_pin.sym} 520 700 0 0 {name=l80 lab=vdd5}
T {HS part 20 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 700 0 0 {name=MHS21 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 730 0 0 {name=l81 lab=hs_drain}
C {devices/lab_pin.sym} 780 700 0 1 {name=l82 lab=gp}
C {devices/lab_pin.sym} 820 670 0 0 {name=l83 lab=hs_source}
C {devices/lab_pin.sym} 820 700 0 0 {name=l84 lab=vdd5}
T {HS part 21 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 700 0 0 {name=MHS22 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l85 lab=hs_drain}
C {devices/lab_pin.sym} 1080 700 0 1 {name=l86 lab=gp}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l87 lab=hs_source}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l88 lab=vdd5}
T {HS part 22 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 700 0 0 {name=MHS23 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l89 lab=hs_drain}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l90 lab=gp}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l91 lab=hs_source}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l92 lab=vdd5}
T {HS part 23 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 700 0 0 {name=MHS24 L=0.5 W=1000 nf=100 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l93 lab=hs_drain}
C {devices/lab_pin.sym} 1680 700 0 1 {name=l94 lab=gp}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l95 lab=hs_source}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l96 lab=vdd5}
T {HS part 24 of 24, 24 mm for Ron 0.24 ohm, model bins stop at W 1 mm} 1740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=MSENSE L=0.5 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 0 {name=l97 lab=sense}
C {devices/lab_pin.sym} 180 900 0 1 {name=l98 lab=gp}
C {devices/lab_pin.sym} 220 870 0 0 {name=l99 lab=hs_source}
C {devices/lab_pin.sym} 220 900 0 0 {name=l100 lab=vdd5}
T {one HS finger, N = 2400, 540 uA at 1.3 A} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 900 0 0 {name=MLS1 L=0.5 W=1000 nf=100 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l101 lab=ls_drain}
C {devices/lab_pin.sym} 480 900 0 1 {name=l102 lab=gn}
C {devices/lab_pin.sym} 520 930 0 0 {name=l103 lab=ls_source}
C {devices/lab_pin.sym} 520 900 0 0 {name=l104 lab=vss}
T {LS part 1 of 8, 8 mm for Ron 0.26 ohm, model bins stop at W 1 mm} 540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 900 0 0 {name=MLS2 L=0.5 W=1000 nf=100 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l105 lab=ls_drain}
C {devices/lab_pin.sym} 780 900 0 1 {name=l106 lab=gn}
C {devices/lab_pin.sym} 820 930 0 0 {name=l107 lab=ls_source}
C {devices/lab_pin.sym} 820 900 0 0 {name=l108 lab=vss}
T {LS part 2 of 8, 8 mm for Ron 0.26 ohm, model bins stop at W 1 mm} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 900 0 0 {name=MLS3 L=0.5 W=1000 nf=100 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l109 lab=ls_drain}
C {devices/lab_pin.sym} 1080 900 0 1 {name=l110 lab=gn}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l111 lab=ls_source}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l112 lab=vss}
T {LS part 3 of 8, 8 mm for Ron 0.26 ohm, model bins stop at W 1 mm} 1140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 900 0 0 {name=MLS4 L=0.5 W=1000 nf=100 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l113 lab=ls_drain}
C {devices/lab_pin.sym} 1380 900 0 1 {name=l114 lab=gn}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l115 lab=ls_source}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l116 lab=vss}
T {LS part 4 of 8, 8 mm for Ron 0.26 ohm, model bins stop at W 1 mm} 1440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 900 0 0 {name=MLS5 L=0.5 W=1000 nf=100 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l117 lab=ls_drain}
C {devices/lab_pin.sym} 1680 900 0 1 {name=l118 lab=gn}
C {devices/lab_pin.sym} 1720 930 0 0 {name=l119 lab=ls_source}
C {devices/lab_pin.sym} 1720 900 0 0 {name=l120 lab=vss}
T {LS part 5 of 8, 8 mm for Ron 0.26 ohm, model bins stop at W 1 mm} 1740 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1100 0 0 {name=MLS6 L=0.5 W=1000 nf=100 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l121 lab=ls_drain}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l122 lab=gn}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l123 lab=ls_source}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l124 lab=vss}
T {LS part 6 of 8, 8 mm for Ron 0.26 ohm, model bins stop at W 1 mm} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 1100 0 0 {name=MLS7 L=0.5 W=1000 nf=100 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l125 lab=ls_drain}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l126 lab=gn}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l127 lab=ls_source}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l128 lab=vss}
T {LS part 7 of 8, 8 mm for Ron 0.26 ohm, model bins stop at W 1 mm} 540 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1100 0 0 {name=MLS8 L=0.5 W=1000 nf=100 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l129 lab=ls_drain}
C {devices/lab_pin.sym} 780 1100 0 1 {name=l130 lab=gn}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l131 lab=ls_source}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l132 lab=vss}
T {LS part 8 of 8, 8 mm for Ron 0.26 ohm, model bins stop at W 1 mm} 840 1140 0 0 0.2 0.2 {}
C {devices/res.sym} 1100 1100 0 0 {name=Rm_hs_source value=12.5m m=1}
C {devices/lab_pin.sym} 1100 1070 0 0 {name=l133 lab=vdd5}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l134 lab=hs_source}
T {wire-load estimate, HS source metal} 1140 1140 0 0 0.2 0.2 {}
C {devices/res.sym} 1400 1100 0 0 {name=Rm_hs_drain value=12.5m m=1}
C {devices/lab_pin.sym} 1400 1070 0 0 {name=l135 lab=hs_drain}
C {devices/lab_pin.sym} 1400 1130 0 0 {name=l136 lab=out}
T {wire-load estimate, HS drain metal} 1440 1140 0 0 0.2 0.2 {}
C {devices/res.sym} 1700 1100 0 0 {name=Rm_ls_drain value=12.5m m=1}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l137 lab=ls_drain}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l138 lab=out}
T {wire-load estimate, LS drain metal} 1740 1140 0 0 0.2 0.2 {}
C {devices/res.sym} 200 1300 0 0 {name=Rm_ls_source value=12.5m m=1}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l139 lab=ls_source}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l140 lab=vss}
T {wire-load estimate, LS source metal} 240 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1300 0 0 {name=Cw_gp value=50f m=1}
C {devices/lab_pin.sym} 500 1270 0 0 {name=l141 lab=gp}
C {devices/lab_pin.sym} 500 1330 0 0 {name=l142 lab=vss}
T {wire-load estimate, power gate net} 540 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1300 0 0 {name=Cw_gn value=50f m=1}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l143 lab=gn}
C {devices/lab_pin.sym} 800 1330 0 0 {name=l144 lab=vss}
T {wire-load estimate, power gate net} 840 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 1300 0 0 {name=Cw_hs_source value=40f m=1}
C {devices/lab_pin.sym} 1100 1270 0 0 {name=l145 lab=hs_source}
C {devices/lab_pin.sym} 1100 1330 0 0 {name=l146 lab=vss}
T {wire-load estimate, 200 um strap} 1140 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1300 0 0 {name=Cw_ls_drain value=40f m=1}
C {devices/lab_pin.sym} 1400 1270 0 0 {name=l147 lab=ls_drain}
C {devices/lab_pin.sym} 1400 1330 0 0 {name=l148 lab=vss}
T {wire-load estimate, 200 um strap} 1440 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 1300 0 0 {name=Cw_ls_source value=40f m=1}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l149 lab=ls_source}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l150 lab=vss}
T {wire-load estimate, 200 um strap} 1740 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1500 0 0 {name=Cw_sense value=20f m=1}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l151 lab=sense}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l152 lab=vss}
T {wire-load estimate, 100 um route} 240 1540 0 0 0.2 0.2 {}
