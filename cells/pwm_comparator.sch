v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=vdd5}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=vdd18}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -300 -320 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -300 -300 0 0 {name=p5 lab=inm}
C {devices/opin.sym} -300 -280 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -300 -260 0 0 {name=p7 lab=ib}
C {devices/ipin.sym} -300 -240 0 0 {name=p8 lab=hyst_en}
C {devices/ipin.sym} -300 -220 0 0 {name=p9 lab=trim6}
C {devices/ipin.sym} -300 -200 0 0 {name=p10 lab=trim5}
C {devices/ipin.sym} -300 -180 0 0 {name=p11 lab=trim4}
C {devices/ipin.sym} -300 -160 0 0 {name=p12 lab=trim3}
C {devices/ipin.sym} -300 -140 0 0 {name=p13 lab=trim2}
C {devices/ipin.sym} -300 -120 0 0 {name=p14 lab=trim1}
C {devices/ipin.sym} -300 -100 0 0 {name=p15 lab=trim0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=MB0 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 220 70 0 0 {name=l3 lab=vdd5}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd5}
T {bias input diode, 10 uA} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 100 0 0 {name=MTP L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 0 {name=l5 lab=tailp}
C {devices/lab_pin.sym} 500 100 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 540 70 0 0 {name=l7 lab=vdd5}
C {devices/lab_pin.sym} 540 100 0 0 {name=l8 lab=vdd5}
T {PMOS pair tail 10 uA} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 100 0 0 {name=MBN L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 130 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 820 100 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 860 70 0 0 {name=l11 lab=vdd5}
C {devices/lab_pin.sym} 860 100 0 0 {name=l12 lab=vdd5}
T {NMOS tail reference 10 uA} 880 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 100 0 0 {name=MNB L=1 W=1.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 70 0 0 {name=l13 lab=nb}
C {devices/lab_pin.sym} 1140 100 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l16 lab=vss}
T {NMOS bias diode} 1200 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 100 0 0 {name=MTN L=1 W=1.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l17 lab=tailn}
C {devices/lab_pin.sym} 1460 100 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l20 lab=vss}
T {NMOS pair tail 10 uA} 1520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 100 0 0 {name=MBD L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l21 lab=ndac}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l23 lab=vdd5}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l24 lab=vdd5}
T {DAC reference, a quarter of ib} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 100 0 0 {name=MDR L=8 W=40 nf=40 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 70 0 0 {name=l25 lab=ndac}
C {devices/lab_pin.sym} 2100 100 0 0 {name=l26 lab=ndac}
C {devices/lab_pin.sym} 2140 130 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2140 100 0 0 {name=l28 lab=vss}
T {DAC reference diode, 40 units} 2160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 100 0 0 {name=MN1 L=1 W=20 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 70 0 0 {name=l29 lab=dn1}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l30 lab=inp}
C {devices/lab_pin.sym} 2460 130 0 0 {name=l31 lab=tailn}
C {devices/lab_pin.sym} 2460 100 0 0 {name=l32 lab=vss}
T {matched input pair, gm and offset} 2480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 320 0 0 {name=MN2 L=1 W=20 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l33 lab=dn2}
C {devices/lab_pin.sym} 180 320 0 0 {name=l34 lab=inm}
C {devices/lab_pin.sym} 220 350 0 0 {name=l35 lab=tailn}
C {devices/lab_pin.sym} 220 320 0 0 {name=l36 lab=vss}
T {matched input pair, gm and offset} 240 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 320 0 0 {name=MP1 L=1 W=20 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 350 0 0 {name=l37 lab=b}
C {devices/lab_pin.sym} 500 320 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 540 290 0 0 {name=l39 lab=tailp}
C {devices/lab_pin.sym} 540 320 0 0 {name=l40 lab=vdd5}
T {matched input pair, gm and offset} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 320 0 0 {name=MP2 L=1 W=20 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 350 0 0 {name=l41 lab=a}
C {devices/lab_pin.sym} 820 320 0 0 {name=l42 lab=inm}
C {devices/lab_pin.sym} 860 290 0 0 {name=l43 lab=tailp}
C {devices/lab_pin.sym} 860 320 0 0 {name=l44 lab=vdd5}
T {matched input pair, gm and offset} 880 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 320 0 0 {name=MLD1 L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l45 lab=dn1}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l46 lab=dn1}
C {devices/lab_pin.sym} 1180 290 0 0 {name=l47 lab=vdd5}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l48 lab=vdd5}
T {NMOS pair load diode} 1200 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 320 0 0 {name=MLD2 L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 350 0 0 {name=l49 lab=dn2}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l50 lab=dn2}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l51 lab=vdd5}
C {devices/lab_pin.sym} 1500 320 0 0 {name=l52 lab=vdd5}
T {NMOS pair load diode} 1520 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 320 0 0 {name=MLM1 L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l53 lab=a}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l54 lab=dn1}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l55 lab=vdd5}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l56 lab=vdd5}
T {folds NMOS pair into a} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2120 320 0 0 {name=MLM2 L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 350 0 0 {name=l57 lab=b}
C {devices/lab_pin.sym} 2100 320 0 0 {name=l58 lab=dn2}
C {devices/lab_pin.sym} 2140 290 0 0 {name=l59 lab=vdd5}
C {devices/lab_pin.sym} 2140 320 0 0 {name=l60 lab=vdd5}
T {folds NMOS pair into b} 2160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 320 0 0 {name=MSA L=1 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 290 0 0 {name=l61 lab=a}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l62 lab=a}
C {devices/lab_pin.sym} 2460 350 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2460 320 0 0 {name=l64 lab=vss}
T {summing diode a} 2480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 540 0 0 {name=MSB L=1 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 0 {name=l65 lab=b}
C {devices/lab_pin.sym} 180 540 0 0 {name=l66 lab=b}
C {devices/lab_pin.sym} 220 570 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 220 540 0 0 {name=l68 lab=vss}
T {summing diode b} 240 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 540 0 0 {name=MSC L=1 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 510 0 0 {name=l69 lab=c}
C {devices/lab_pin.sym} 500 540 0 0 {name=l70 lab=a}
C {devices/lab_pin.sym} 540 570 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 540 540 0 0 {name=l72 lab=vss}
T {copies a to c} 560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 540 0 0 {name=MPC L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l73 lab=c}
C {devices/lab_pin.sym} 820 540 0 0 {name=l74 lab=c}
C {devices/lab_pin.sym} 860 510 0 0 {name=l75 lab=vdd5}
C {devices/lab_pin.sym} 860 540 0 0 {name=l76 lab=vdd5}
T {diode c} 880 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 540 0 0 {name=MOP L=1 W=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 570 0 0 {name=l77 lab=o5}
C {devices/lab_pin.sym} 1140 540 0 0 {name=l78 lab=c}
C {devices/lab_pin.sym} 1180 510 0 0 {name=l79 lab=vdd5}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l80 lab=vdd5}
T {output source, twice a} 1200 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 540 0 0 {name=MON L=1 W=8 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 510 0 0 {name=l81 lab=o5}
C {devices/lab_pin.sym} 1460 540 0 0 {name=l82 lab=b}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1500 540 0 0 {name=l84 lab=vss}
T {output sink, twice b} 1520 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 540 0 0 {name=MI1P L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l85 lab=o5b}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l86 lab=o5}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l87 lab=vdd5}
C {devices/lab_pin.sym} 1820 540 0 0 {name=l88 lab=vdd5}
T {first 5 V inverter} 1840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 540 0 0 {name=MI1N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 510 0 0 {name=l89 lab=o5b}
C {devices/lab_pin.sym} 2100 540 0 0 {name=l90 lab=o5}
C {devices/lab_pin.sym} 2140 570 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2140 540 0 0 {name=l92 lab=vss}
T {first 5 V inverter} 2160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 540 0 0 {name=MI2P L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 570 0 0 {name=l93 lab=o5bb}
C {devices/lab_pin.sym} 2420 540 0 0 {name=l94 lab=o5b}
C {devices/lab_pin.sym} 2460 510 0 0 {name=l95 lab=vdd5}
C {devices/lab_pin.sym} 2460 540 0 0 {name=l96 lab=vdd5}
T {hysteresis steering drive} 2480 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 760 0 0 {name=MI2N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 0 {name=l97 lab=o5bb}
C {devices/lab_pin.sym} 180 760 0 0 {name=l98 lab=o5b}
C {devices/lab_pin.sym} 220 790 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 220 760 0 0 {name=l100 lab=vss}
T {hysteresis steering drive} 240 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 760 0 0 {name=MLDP L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 790 0 0 {name=l101 lab=l1}
C {devices/lab_pin.sym} 500 760 0 0 {name=l102 lab=o5b}
C {devices/lab_pin.sym} 540 730 0 0 {name=l103 lab=vdd18}
C {devices/lab_pin.sym} 540 760 0 0 {name=l104 lab=vdd18}
T {level down, thick gate takes 5 V} 560 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 760 0 0 {name=MLDN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 730 0 0 {name=l105 lab=l1}
C {devices/lab_pin.sym} 820 760 0 0 {name=l106 lab=o5b}
C {devices/lab_pin.sym} 860 790 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 860 760 0 0 {name=l108 lab=vss}
T {level down, thick gate takes 5 V} 880 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 760 0 0 {name=MO1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 790 0 0 {name=l109 lab=l2}
C {devices/lab_pin.sym} 1140 760 0 0 {name=l110 lab=l1}
C {devices/lab_pin.sym} 1180 730 0 0 {name=l111 lab=vdd18}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l112 lab=vdd18}
T {1.8 V buffer} 1200 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 760 0 0 {name=MO1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 730 0 0 {name=l113 lab=l2}
C {devices/lab_pin.sym} 1460 760 0 0 {name=l114 lab=l1}
C {devices/lab_pin.sym} 1500 790 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1500 760 0 0 {name=l116 lab=vss}
T {1.8 V buffer} 1520 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 760 0 0 {name=MO2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l117 lab=out}
C {devices/lab_pin.sym} 1780 760 0 0 {name=l118 lab=l2}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l119 lab=vdd18}
C {devices/lab_pin.sym} 1820 760 0 0 {name=l120 lab=vdd18}
T {output drive for a gate load} 1840 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 760 0 0 {name=MO2N L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 730 0 0 {name=l121 lab=out}
C {devices/lab_pin.sym} 2100 760 0 0 {name=l122 lab=l2}
C {devices/lab_pin.sym} 2140 790 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2140 760 0 0 {name=l124 lab=vss}
T {output drive, 0.5 um fingers for convergence at ff and -40 C} 2160 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 760 0 0 {name=MD0 L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 730 0 0 {name=l125 lab=x0}
C {devices/lab_pin.sym} 2420 760 0 0 {name=l126 lab=ndac}
C {devices/lab_pin.sym} 2460 790 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2460 760 0 0 {name=l128 lab=vss}
T {bit 0 sink, 1 units} 2480 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 980 0 0 {name=MSP0 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 0 {name=l129 lab=dn1}
C {devices/lab_pin.sym} 180 980 0 0 {name=l130 lab=trim0}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l131 lab=x0}
C {devices/lab_pin.sym} 220 980 0 0 {name=l132 lab=vss}
T {bit 0 to dn1 raises the input} 240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 980 0 0 {name=MSN0 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 950 0 0 {name=l133 lab=dn2}
C {devices/lab_pin.sym} 500 980 0 0 {name=l134 lab=t0b}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l135 lab=x0}
C {devices/lab_pin.sym} 540 980 0 0 {name=l136 lab=vss}
T {bit 0 complement side} 560 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 980 0 0 {name=MT0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l137 lab=t0b}
C {devices/lab_pin.sym} 820 980 0 0 {name=l138 lab=trim0}
C {devices/lab_pin.sym} 860 950 0 0 {name=l139 lab=vdd18}
C {devices/lab_pin.sym} 860 980 0 0 {name=l140 lab=vdd18}
T {bit 0 complement} 880 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 980 0 0 {name=MT0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l141 lab=t0b}
C {devices/lab_pin.sym} 1140 980 0 0 {name=l142 lab=trim0}
C {devices/lab_pin.sym} 1180 1010 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1180 980 0 0 {name=l144 lab=vss}
T {bit 0 complement} 1200 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 980 0 0 {name=MD1 L=8 W=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 950 0 0 {name=l145 lab=x1}
C {devices/lab_pin.sym} 1460 980 0 0 {name=l146 lab=ndac}
C {devices/lab_pin.sym} 1500 1010 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1500 980 0 0 {name=l148 lab=vss}
T {bit 1 sink, 2 units} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 980 0 0 {name=MSP1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 950 0 0 {name=l149 lab=dn1}
C {devices/lab_pin.sym} 1780 980 0 0 {name=l150 lab=trim1}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l151 lab=x1}
C {devices/lab_pin.sym} 1820 980 0 0 {name=l152 lab=vss}
T {bit 1 to dn1 raises the input} 1840 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 980 0 0 {name=MSN1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 950 0 0 {name=l153 lab=dn2}
C {devices/lab_pin.sym} 2100 980 0 0 {name=l154 lab=t1b}
C {devices/lab_pin.sym} 2140 1010 0 0 {name=l155 lab=x1}
C {devices/lab_pin.sym} 2140 980 0 0 {name=l156 lab=vss}
T {bit 1 complement side} 2160 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 980 0 0 {name=MT1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1010 0 0 {name=l157 lab=t1b}
C {devices/lab_pin.sym} 2420 980 0 0 {name=l158 lab=trim1}
C {devices/lab_pin.sym} 2460 950 0 0 {name=l159 lab=vdd18}
C {devices/lab_pin.sym} 2460 980 0 0 {name=l160 lab=vdd18}
T {bit 1 complement} 2480 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MT1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l161 lab=t1b}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l162 lab=trim1}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l164 lab=vss}
T {bit 1 complement} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1200 0 0 {name=MD2 L=8 W=4 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l165 lab=x2}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l166 lab=ndac}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l168 lab=vss}
T {bit 2 sink, 4 units} 560 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1200 0 0 {name=MSP2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l169 lab=dn1}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l170 lab=trim2}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l171 lab=x2}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l172 lab=vss}
T {bit 2 to dn1 raises the input} 880 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1200 0 0 {name=MSN2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l173 lab=dn2}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l174 lab=t2b}
C {devices/lab_pin.sym} 1180 1230 0 0 {name=l175 lab=x2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l176 lab=vss}
T {bit 2 complement side} 1200 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1200 0 0 {name=MT2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l177 lab=t2b}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l178 lab=trim2}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l179 lab=vdd18}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l180 lab=vdd18}
T {bit 2 complement} 1520 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MT2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l181 lab=t2b}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l182 lab=trim2}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l184 lab=vss}
T {bit 2 complement} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 1200 0 0 {name=MD3 L=8 W=8 nf=8 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1170 0 0 {name=l185 lab=x3}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l186 lab=ndac}
C {devices/lab_pin.sym} 2140 1230 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l188 lab=vss}
T {bit 3 sink, 8 units} 2160 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 1200 0 0 {name=MSP3 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1170 0 0 {name=l189 lab=dn1}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l190 lab=trim3}
C {devices/lab_pin.sym} 2460 1230 0 0 {name=l191 lab=x3}
C {devices/lab_pin.sym} 2460 1200 0 0 {name=l192 lab=vss}
T {bit 3 to dn1 raises the input} 2480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1420 0 0 {name=MSN3 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1390 0 0 {name=l193 lab=dn2}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l194 lab=t3b}
C {devices/lab_pin.sym} 220 1450 0 0 {name=l195 lab=x3}
C {devices/lab_pin.sym} 220 1420 0 0 {name=l196 lab=vss}
T {bit 3 complement side} 240 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1420 0 0 {name=MT3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1450 0 0 {name=l197 lab=t3b}
C {devices/lab_pin.sym} 500 1420 0 0 {name=l198 lab=trim3}
C {devices/lab_pin.sym} 540 1390 0 0 {name=l199 lab=vdd18}
C {devices/lab_pin.sym} 540 1420 0 0 {name=l200 lab=vdd18}
T {bit 3 complement} 560 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1420 0 0 {name=MT3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1390 0 0 {name=l201 lab=t3b}
C {devices/lab_pin.sym} 820 1420 0 0 {name=l202 lab=trim3}
C {devices/lab_pin.sym} 860 1450 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 860 1420 0 0 {name=l204 lab=vss}
T {bit 3 complement} 880 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1420 0 0 {name=MD4 L=8 W=16 nf=16 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1390 0 0 {name=l205 lab=x4}
C {devices/lab_pin.sym} 1140 1420 0 0 {name=l206 lab=ndac}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1180 1420 0 0 {name=l208 lab=vss}
T {bit 4 sink, 16 units} 1200 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1420 0 0 {name=MSP4 L=0.5 W=2.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1390 0 0 {name=l209 lab=dn1}
C {devices/lab_pin.sym} 1460 1420 0 0 {name=l210 lab=trim4}
C {devices/lab_pin.sym} 1500 1450 0 0 {name=l211 lab=x4}
C {devices/lab_pin.sym} 1500 1420 0 0 {name=l212 lab=vss}
T {bit 4 to dn1 raises the input} 1520 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1420 0 0 {name=MSN4 L=0.5 W=2.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1390 0 0 {name=l213 lab=dn2}
C {devices/lab_pin.sym} 1780 1420 0 0 {name=l214 lab=t4b}
C {devices/lab_pin.sym} 1820 1450 0 0 {name=l215 lab=x4}
C {devices/lab_pin.sym} 1820 1420 0 0 {name=l216 lab=vss}
T {bit 4 complement side} 1840 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1420 0 0 {name=MT4P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1450 0 0 {name=l217 lab=t4b}
C {devices/lab_pin.sym} 2100 1420 0 0 {name=l218 lab=trim4}
C {devices/lab_pin.sym} 2140 1390 0 0 {name=l219 lab=vdd18}
C {devices/lab_pin.sym} 2140 1420 0 0 {name=l220 lab=vdd18}
T {bit 4 complement} 2160 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1420 0 0 {name=MT4N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1390 0 0 {name=l221 lab=t4b}
C {devices/lab_pin.sym} 2420 1420 0 0 {name=l222 lab=trim4}
C {devices/lab_pin.sym} 2460 1450 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 2460 1420 0 0 {name=l224 lab=vss}
T {bit 4 complement} 2480 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1640 0 0 {name=MD5 L=8 W=32 nf=32 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1610 0 0 {name=l225 lab=x5}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l226 lab=ndac}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 220 1640 0 0 {name=l228 lab=vss}
T {bit 5 sink, 32 units} 240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1640 0 0 {name=MSP5 L=0.5 W=4.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 540 1610 0 0 {name=l229 lab=dn1}
C {devices/lab_pin.sym} 500 1640 0 0 {name=l230 lab=trim5}
C {devices/lab_pin.sym} 540 1670 0 0 {name=l231 lab=x5}
C {devices/lab_pin.sym} 540 1640 0 0 {name=l232 lab=vss}
T {bit 5 to dn1 raises the input} 560 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1640 0 0 {name=MSN5 L=0.5 W=4.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1610 0 0 {name=l233 lab=dn2}
C {devices/lab_pin.sym} 820 1640 0 0 {name=l234 lab=t5b}
C {devices/lab_pin.sym} 860 1670 0 0 {name=l235 lab=x5}
C {devices/lab_pin.sym} 860 1640 0 0 {name=l236 lab=vss}
T {bit 5 complement side} 880 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1640 0 0 {name=MT5P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1670 0 0 {name=l237 lab=t5b}
C {devices/lab_pin.sym} 1140 1640 0 0 {name=l238 lab=trim5}
C {devices/lab_pin.sym} 1180 1610 0 0 {name=l239 lab=vdd18}
C {devices/lab_pin.sym} 1180 1640 0 0 {name=l240 lab=vdd18}
T {bit 5 complement} 1200 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1640 0 0 {name=MT5N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1610 0 0 {name=l241 lab=t5b}
C {devices/lab_pin.sym} 1460 1640 0 0 {name=l242 lab=trim5}
C {devices/lab_pin.sym} 1500 1670 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1500 1640 0 0 {name=l244 lab=vss}
T {bit 5 complement} 1520 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1640 0 0 {name=MD6 L=8 W=64 nf=64 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1610 0 0 {name=l245 lab=x6}
C {devices/lab_pin.sym} 1780 1640 0 0 {name=l246 lab=ndac}
C {devices/lab_pin.sym} 1820 1670 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1820 1640 0 0 {name=l248 lab=vss}
T {bit 6 sink, 64 units} 1840 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 1640 0 0 {name=MSP6 L=0.5 W=8.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1610 0 0 {name=l249 lab=dn1}
C {devices/lab_pin.sym} 2100 1640 0 0 {name=l250 lab=trim6}
C {devices/lab_pin.sym} 2140 1670 0 0 {name=l251 lab=x6}
C {devices/lab_pin.sym} 2140 1640 0 0 {name=l252 lab=vss}
T {bit 6 to dn1 raises the input} 2160 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 1640 0 0 {name=MSN6 L=0.5 W=8.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1610 0 0 {name=l253 lab=dn2}
C {devices/lab_pin.sym} 2420 1640 0 0 {name=l254 lab=t6b}
C {devices/lab_pin.sym} 2460 1670 0 0 {name=l255 lab=x6}
C {devices/lab_pin.sym} 2460 1640 0 0 {name=l256 lab=vss}
T {bit 6 complement side} 2480 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1860 0 0 {name=MT6P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1890 0 0 {name=l257 lab=t6b}
C {devices/lab_pin.sym} 180 1860 0 0 {name=l258 lab=trim6}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l259 lab=vdd18}
C {devices/lab_pin.sym} 220 1860 0 0 {name=l260 lab=vdd18}
T {bit 6 complement} 240 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1860 0 0 {name=MT6N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l261 lab=t6b}
C {devices/lab_pin.sym} 500 1860 0 0 {name=l262 lab=trim6}
C {devices/lab_pin.sym} 540 1890 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 540 1860 0 0 {name=l264 lab=vss}
T {bit 6 complement} 560 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1860 0 0 {name=MDH L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1830 0 0 {name=l265 lab=xh}
C {devices/lab_pin.sym} 820 1860 0 0 {name=l266 lab=ndac}
C {devices/lab_pin.sym} 860 1890 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 860 1860 0 0 {name=l268 lab=vss}
T {one unit on dn2 centres code 64} 880 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1860 0 0 {name=MSH L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1830 0 0 {name=l269 lab=dn2}
C {devices/lab_pin.sym} 1140 1860 0 0 {name=l270 lab=vdd18}
C {devices/lab_pin.sym} 1180 1890 0 0 {name=l271 lab=xh}
C {devices/lab_pin.sym} 1180 1860 0 0 {name=l272 lab=vss}
T {always on, matches the bit switches} 1200 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 1860 0 0 {name=MHS L=8 W=15 nf=15 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l273 lab=hx}
C {devices/lab_pin.sym} 1460 1860 0 0 {name=l274 lab=ndac}
C {devices/lab_pin.sym} 1500 1890 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1500 1860 0 0 {name=l276 lab=vss}
T {hysteresis sink, 15 units} 1520 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1860 0 0 {name=MHE L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l277 lab=hy}
C {devices/lab_pin.sym} 1780 1860 0 0 {name=l278 lab=hyst_en}
C {devices/lab_pin.sym} 1820 1890 0 0 {name=l279 lab=hx}
C {devices/lab_pin.sym} 1820 1860 0 0 {name=l280 lab=vss}
T {hysteresis enable} 1840 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2120 1860 0 0 {name=MH1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1830 0 0 {name=l281 lab=dn1}
C {devices/lab_pin.sym} 2100 1860 0 0 {name=l282 lab=o5bb}
C {devices/lab_pin.sym} 2140 1890 0 0 {name=l283 lab=hy}
C {devices/lab_pin.sym} 2140 1860 0 0 {name=l284 lab=vss}
T {steers to dn1 while out is high} 2160 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 1860 0 0 {name=MH2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1830 0 0 {name=l285 lab=dn2}
C {devices/lab_pin.sym} 2420 1860 0 0 {name=l286 lab=o5b}
C {devices/lab_pin.sym} 2460 1890 0 0 {name=l287 lab=hy}
C {devices/lab_pin.sym} 2460 1860 0 0 {name=l288 lab=vss}
T {steers to dn2 while out is low} 2480 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2080 0 0 {name=Cw_ib value=10f m=1}
C {devices/lab_pin.sym} 200 2050 0 0 {name=l289 lab=ib}
C {devices/lab_pin.sym} 200 2110 0 0 {name=l290 lab=vss}
T {wire-load estimate, 50 um} 240 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2080 0 0 {name=Cw_tailp value=10f m=1}
C {devices/lab_pin.sym} 520 2050 0 0 {name=l291 lab=tailp}
C {devices/lab_pin.sym} 520 2110 0 0 {name=l292 lab=vss}
T {wire-load estimate, 50 um} 560 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2080 0 0 {name=Cw_tailn value=10f m=1}
C {devices/lab_pin.sym} 840 2050 0 0 {name=l293 lab=tailn}
C {devices/lab_pin.sym} 840 2110 0 0 {name=l294 lab=vss}
T {wire-load estimate, 50 um} 880 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 2080 0 0 {name=Cw_nb value=10f m=1}
C {devices/lab_pin.sym} 1160 2050 0 0 {name=l295 lab=nb}
C {devices/lab_pin.sym} 1160 2110 0 0 {name=l296 lab=vss}
T {wire-load estimate, 50 um} 1200 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 2080 0 0 {name=Cw_a value=10f m=1}
C {devices/lab_pin.sym} 1480 2050 0 0 {name=l297 lab=a}
C {devices/lab_pin.sym} 1480 2110 0 0 {name=l298 lab=vss}
T {wire-load estimate, 50 um} 1520 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2080 0 0 {name=Cw_b value=10f m=1}
C {devices/lab_pin.sym} 1800 2050 0 0 {name=l299 lab=b}
C {devices/lab_pin.sym} 1800 2110 0 0 {name=l300 lab=vss}
T {wire-load estimate, 50 um} 1840 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 2080 0 0 {name=Cw_c value=10f m=1}
C {devices/lab_pin.sym} 2120 2050 0 0 {name=l301 lab=c}
C {devices/lab_pin.sym} 2120 2110 0 0 {name=l302 lab=vss}
T {wire-load estimate, 50 um} 2160 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 2080 0 0 {name=Cw_o5 value=10f m=1}
C {devices/lab_pin.sym} 2440 2050 0 0 {name=l303 lab=o5}
C {devices/lab_pin.sym} 2440 2110 0 0 {name=l304 lab=vss}
T {wire-load estimate, 50 um} 2480 2120 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2300 0 0 {name=Cw_o5b value=10f m=1}
C {devices/lab_pin.sym} 200 2270 0 0 {name=l305 lab=o5b}
C {devices/lab_pin.sym} 200 2330 0 0 {name=l306 lab=vss}
T {wire-load estimate, 50 um} 240 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2300 0 0 {name=Cw_o5bb value=10f m=1}
C {devices/lab_pin.sym} 520 2270 0 0 {name=l307 lab=o5bb}
C {devices/lab_pin.sym} 520 2330 0 0 {name=l308 lab=vss}
T {wire-load estimate, 50 um} 560 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2300 0 0 {name=Cw_l1 value=10f m=1}
C {devices/lab_pin.sym} 840 2270 0 0 {name=l309 lab=l1}
C {devices/lab_pin.sym} 840 2330 0 0 {name=l310 lab=vss}
T {wire-load estimate, 50 um} 880 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 2300 0 0 {name=Cw_l2 value=10f m=1}
C {devices/lab_pin.sym} 1160 2270 0 0 {name=l311 lab=l2}
C {devices/lab_pin.sym} 1160 2330 0 0 {name=l312 lab=vss}
T {wire-load estimate, 50 um} 1200 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 2300 0 0 {name=Cw_xh value=10f m=1}
C {devices/lab_pin.sym} 1480 2270 0 0 {name=l313 lab=xh}
C {devices/lab_pin.sym} 1480 2330 0 0 {name=l314 lab=vss}
T {wire-load estimate, 50 um} 1520 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2300 0 0 {name=Cw_hx value=10f m=1}
C {devices/lab_pin.sym} 1800 2270 0 0 {name=l315 lab=hx}
C {devices/lab_pin.sym} 1800 2330 0 0 {name=l316 lab=vss}
T {wire-load estimate, 50 um} 1840 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 2300 0 0 {name=Cw_hy value=10f m=1}
C {devices/lab_pin.sym} 2120 2270 0 0 {name=l317 lab=hy}
C {devices/lab_pin.sym} 2120 2330 0 0 {name=l318 lab=vss}
T {wire-load estimate, 50 um} 2160 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 2300 0 0 {name=Cw_x0 value=10f m=1}
C {devices/lab_pin.sym} 2440 2270 0 0 {name=l319 lab=x0}
C {devices/lab_pin.sym} 2440 2330 0 0 {name=l320 lab=vss}
T {wire-load estimate, 50 um} 2480 2340 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2520 0 0 {name=Cw_x1 value=10f m=1}
C {devices/lab_pin.sym} 200 2490 0 0 {name=l321 lab=x1}
C {devices/lab_pin.sym} 200 2550 0 0 {name=l322 lab=vss}
T {wire-load estimate, 50 um} 240 2560 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2520 0 0 {name=Cw_x2 value=10f m=1}
C {devices/lab_pin.sym} 520 2490 0 0 {name=l323 lab=x2}
C {devices/lab_pin.sym} 520 2550 0 0 {name=l324 lab=vss}
T {wire-load estimate, 50 um} 560 2560 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2520 0 0 {name=Cw_x3 value=10f m=1}
C {devices/lab_pin.sym} 840 2490 0 0 {name=l325 lab=x3}
C {devices/lab_pin.sym} 840 2550 0 0 {name=l326 lab=vss}
T {wire-load estimate, 50 um} 880 2560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 2520 0 0 {name=Cw_x4 value=10f m=1}
C {devices/lab_pin.sym} 1160 2490 0 0 {name=l327 lab=x4}
C {devices/lab_pin.sym} 1160 2550 0 0 {name=l328 lab=vss}
T {wire-load estimate, 50 um} 1200 2560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 2520 0 0 {name=Cw_x5 value=10f m=1}
C {devices/lab_pin.sym} 1480 2490 0 0 {name=l329 lab=x5}
C {devices/lab_pin.sym} 1480 2550 0 0 {name=l330 lab=vss}
T {wire-load estimate, 50 um} 1520 2560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2520 0 0 {name=Cw_x6 value=10f m=1}
C {devices/lab_pin.sym} 1800 2490 0 0 {name=l331 lab=x6}
C {devices/lab_pin.sym} 1800 2550 0 0 {name=l332 lab=vss}
T {wire-load estimate, 50 um} 1840 2560 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 2520 0 0 {name=Cw_t0b value=10f m=1}
C {devices/lab_pin.sym} 2120 2490 0 0 {name=l333 lab=t0b}
C {devices/lab_pin.sym} 2120 2550 0 0 {name=l334 lab=vss}
T {wire-load estimate, 50 um} 2160 2560 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 2520 0 0 {name=Cw_t1b value=10f m=1}
C {devices/lab_pin.sym} 2440 2490 0 0 {name=l335 lab=t1b}
C {devices/lab_pin.sym} 2440 2550 0 0 {name=l336 lab=vss}
T {wire-load estimate, 50 um} 2480 2560 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2740 0 0 {name=Cw_t2b value=10f m=1}
C {devices/lab_pin.sym} 200 2710 0 0 {name=l337 lab=t2b}
C {devices/lab_pin.sym} 200 2770 0 0 {name=l338 lab=vss}
T {wire-load estimate, 50 um} 240 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2740 0 0 {name=Cw_t3b value=10f m=1}
C {devices/lab_pin.sym} 520 2710 0 0 {name=l339 lab=t3b}
C {devices/lab_pin.sym} 520 2770 0 0 {name=l340 lab=vss}
T {wire-load estimate, 50 um} 560 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2740 0 0 {name=Cw_t4b value=10f m=1}
C {devices/lab_pin.sym} 840 2710 0 0 {name=l341 lab=t4b}
C {devices/lab_pin.sym} 840 2770 0 0 {name=l342 lab=vss}
T {wire-load estimate, 50 um} 880 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 2740 0 0 {name=Cw_t5b value=10f m=1}
C {devices/lab_pin.sym} 1160 2710 0 0 {name=l343 lab=t5b}
C {devices/lab_pin.sym} 1160 2770 0 0 {name=l344 lab=vss}
T {wire-load estimate, 50 um} 1200 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 2740 0 0 {name=Cw_t6b value=10f m=1}
C {devices/lab_pin.sym} 1480 2710 0 0 {name=l345 lab=t6b}
C {devices/lab_pin.sym} 1480 2770 0 0 {name=l346 lab=vss}
T {wire-load estimate, 50 um} 1520 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2740 0 0 {name=Cw_dn1 value=20f m=1}
C {devices/lab_pin.sym} 1800 2710 0 0 {name=l347 lab=dn1}
C {devices/lab_pin.sym} 1800 2770 0 0 {name=l348 lab=vss}
T {wire-load estimate, 100 um across the DAC} 1840 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 2740 0 0 {name=Cw_dn2 value=20f m=1}
C {devices/lab_pin.sym} 2120 2710 0 0 {name=l349 lab=dn2}
C {devices/lab_pin.sym} 2120 2770 0 0 {name=l350 lab=vss}
T {wire-load estimate, 100 um across the DAC} 2160 2780 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 2740 0 0 {name=Cw_ndac value=20f m=1}
C {devices/lab_pin.sym} 2440 2710 0 0 {name=l351 lab=ndac}
C {devices/lab_pin.sym} 2440 2770 0 0 {name=l352 lab=vss}
T {wire-load estimate, 100 um across the DAC} 2480 2780 0 0 0.2 0.2 {}
