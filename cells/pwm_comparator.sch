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
T {BIAS} -60 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MB0 L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vdd5}
T {ib input diode, 10 uA,} 40 40 0 0 0.2 0.2 {}
T {L 1 for mirror accuracy} 40 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MTP L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 lab=vdd5}
T {PMOS pair tail, 1:1,} 240 40 0 0 0.2 0.2 {}
T {10 uA} 240 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MBD L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 1 {name=l3 lab=vdd5}
T {DAC reference, W 1 takes} 440 40 0 0 0.2 0.2 {}
T {a quarter of ib} 440 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MBN L=1 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 1 {name=l4 lab=vdd5}
T {NMOS tail reference,} 640 40 0 0 0.2 0.2 {}
T {1:1, 10 uA} 640 55 0 0 0.2 0.2 {}
N 20 -60 220 -60 {lab=vdd5}
N 220 -60 420 -60 {lab=vdd5}
N 420 -60 620 -60 {lab=vdd5}
N 20 -30 20 -60 {lab=vdd5}
N -20 0 -20 -45 {lab=ib}
N 220 -30 220 -60 {lab=vdd5}
N 180 0 180 -45 {lab=ib}
N 420 -30 420 -60 {lab=vdd5}
N 380 0 380 -45 {lab=ib}
N 620 -30 620 -60 {lab=vdd5}
N 580 0 580 -45 {lab=ib}
N -40 -45 -20 -45 {lab=ib}
N -20 -45 180 -45 {lab=ib}
N 180 -45 380 -45 {lab=ib}
N 380 -45 580 -45 {lab=ib}
N 20 30 20 60 {lab=ib}
N 20 60 -40 60 {lab=ib}
N -40 60 -40 -45 {lab=ib}
C {devices/lab_pin.sym} -40 60 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l6 lab=vdd5}
N 220 30 220 80 {lab=tailp}
C {devices/lab_pin.sym} 220 80 0 0 {name=l7 lab=tailp}
N 420 30 420 80 {lab=ndac}
C {devices/lab_pin.sym} 420 80 0 0 {name=l8 lab=ndac}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 220 0 0 {name=MNB L=1 W=1.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l9 lab=vss}
T {NMOS bias diode,} 640 260 0 0 0.2 0.2 {}
T {1:1 with MTN, 10 uA} 640 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 220 0 0 {name=MTN L=1 W=1.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l10 lab=vss}
T {NMOS pair tail, 1:1,} 840 260 0 0 0.2 0.2 {}
T {10 uA} 840 275 0 0 0.2 0.2 {}
N 620 30 620 110 {lab=nb}
N 620 110 620 190 {lab=nb}
N 620 110 560 110 {lab=nb}
N 560 110 560 160 {lab=nb}
N 560 160 580 160 {lab=nb}
N 580 160 780 160 {lab=nb}
N 580 220 580 160 {lab=nb}
N 780 220 780 160 {lab=nb}
C {devices/lab_pin.sym} 560 110 0 0 {name=l11 lab=nb}
N 820 190 820 140 {lab=tailn}
C {devices/lab_pin.sym} 820 140 0 1 {name=l12 lab=tailn}
N 620 250 620 300 {lab=vss}
N 820 250 820 300 {lab=vss}
N 620 300 820 300 {lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l13 lab=vss}
T {INPUT PAIRS, ABBA AS DRAWN} 940 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MP1A L=1 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l14 lab=vdd5}
T {half of MP1, W 20} 1040 40 0 0 0.2 0.2 {}
T {for gm, L 1 for offset} 1040 55 0 0 0.2 0.2 {}
N 1020 -30 1020 -60 {lab=tailp}
N 980 0 950 0 {lab=inp}
C {devices/lab_pin.sym} 950 0 0 0 {name=l15 lab=inp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP2A L=1 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd5}
T {half of MP2, W 20} 1240 40 0 0 0.2 0.2 {}
T {for gm, L 1 for offset} 1240 55 0 0 0.2 0.2 {}
N 1220 -30 1220 -60 {lab=tailp}
N 1180 0 1150 0 {lab=inm}
C {devices/lab_pin.sym} 1150 0 0 0 {name=l17 lab=inm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MP2B L=1 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l18 lab=vdd5}
T {half of MP2, W 20} 1440 40 0 0 0.2 0.2 {}
T {for gm, L 1 for offset} 1440 55 0 0 0.2 0.2 {}
N 1420 -30 1420 -60 {lab=tailp}
N 1380 0 1350 0 {lab=inm}
C {devices/lab_pin.sym} 1350 0 0 0 {name=l19 lab=inm}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MP1B L=1 W=10 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd5}
T {half of MP1, W 20} 1640 40 0 0 0.2 0.2 {}
T {for gm, L 1 for offset} 1640 55 0 0 0.2 0.2 {}
N 1620 -30 1620 -60 {lab=tailp}
N 1580 0 1550 0 {lab=inp}
C {devices/lab_pin.sym} 1550 0 0 0 {name=l21 lab=inp}
N 1020 -60 1220 -60 {lab=tailp}
N 1220 -60 1420 -60 {lab=tailp}
N 1420 -60 1620 -60 {lab=tailp}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l22 lab=tailp}
N 1220 30 1220 90 {lab=a}
N 1420 30 1420 90 {lab=a}
N 1220 90 1420 90 {lab=a}
N 1420 90 1480 90 {lab=a}
C {devices/lab_pin.sym} 1480 90 0 1 {name=l23 lab=a}
N 1020 30 1020 120 {lab=b}
N 1620 30 1620 120 {lab=b}
N 1020 120 1620 120 {lab=b}
N 1620 120 1680 120 {lab=b}
C {devices/lab_pin.sym} 1680 120 0 1 {name=l24 lab=b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 320 0 0 {name=MN1A L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l25 lab=vss}
T {half of MN1, W 20} 1040 360 0 0 0.2 0.2 {}
T {for gm, L 1 for offset} 1040 375 0 0 0.2 0.2 {}
N 1020 350 1020 400 {lab=tailn}
N 980 320 950 320 {lab=inp}
C {devices/lab_pin.sym} 950 320 0 0 {name=l26 lab=inp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 320 0 0 {name=MN2A L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l27 lab=vss}
T {half of MN2, W 20} 1240 360 0 0 0.2 0.2 {}
T {for gm, L 1 for offset} 1240 375 0 0 0.2 0.2 {}
N 1220 350 1220 400 {lab=tailn}
N 1180 320 1150 320 {lab=inm}
C {devices/lab_pin.sym} 1150 320 0 0 {name=l28 lab=inm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 320 0 0 {name=MN2B L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l29 lab=vss}
T {half of MN2, W 20} 1440 360 0 0 0.2 0.2 {}
T {for gm, L 1 for offset} 1440 375 0 0 0.2 0.2 {}
N 1420 350 1420 400 {lab=tailn}
N 1380 320 1350 320 {lab=inm}
C {devices/lab_pin.sym} 1350 320 0 0 {name=l30 lab=inm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 320 0 0 {name=MN1B L=1 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l31 lab=vss}
T {half of MN1, W 20} 1640 360 0 0 0.2 0.2 {}
T {for gm, L 1 for offset} 1640 375 0 0 0.2 0.2 {}
N 1620 350 1620 400 {lab=tailn}
N 1580 320 1550 320 {lab=inp}
C {devices/lab_pin.sym} 1550 320 0 0 {name=l32 lab=inp}
N 1020 400 1220 400 {lab=tailn}
N 1220 400 1420 400 {lab=tailn}
N 1420 400 1620 400 {lab=tailn}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l33 lab=tailn}
N 1220 290 1220 270 {lab=dn2}
N 1420 290 1420 270 {lab=dn2}
N 1220 270 1420 270 {lab=dn2}
N 1420 270 1480 270 {lab=dn2}
C {devices/lab_pin.sym} 1480 270 0 1 {name=l34 lab=dn2}
N 1020 290 1020 240 {lab=dn1}
N 1620 290 1620 240 {lab=dn1}
N 1020 240 1620 240 {lab=dn1}
N 1620 240 1680 240 {lab=dn1}
C {devices/lab_pin.sym} 1680 240 0 1 {name=l35 lab=dn1}
T {LOADS AND SUMMING} 2040 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MLD1 L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l36 lab=vdd5}
T {dn1 load diode,} 2140 40 0 0 0.2 0.2 {}
T {1:1 with MLM1} 2140 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 0 0 0 {name=MLM1 L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l37 lab=vdd5}
T {folds dn1 into a, 1:1} 2340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 0 0 1 {name=MLM2 L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l38 lab=vdd5}
T {folds dn2 into b, 1:1} 2660 40 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2900 0 0 1 {name=MLD2 L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l39 lab=vdd5}
T {dn2 load diode,} 2860 40 0 1 0.2 0.2 {}
T {1:1 with MLM2} 2860 55 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 0 0 0 {name=MPC L=1 W=4 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l40 lab=vdd5}
T {diode c,} 3140 40 0 0 0.2 0.2 {}
T {half of MOP} 3140 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3300 0 0 0 {name=MOP L=1 W=8 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l41 lab=vdd5}
T {output source,} 3340 40 0 0 0.2 0.2 {}
T {twice MPC} 3340 55 0 0 0.2 0.2 {}
N 2120 -30 2120 -60 {lab=vdd5}
N 2320 -30 2320 -60 {lab=vdd5}
N 2680 -30 2680 -60 {lab=vdd5}
N 2880 -30 2880 -60 {lab=vdd5}
N 3120 -30 3120 -60 {lab=vdd5}
N 3320 -30 3320 -60 {lab=vdd5}
N 2120 -60 2320 -60 {lab=vdd5}
N 2320 -60 2680 -60 {lab=vdd5}
N 2680 -60 2880 -60 {lab=vdd5}
N 2880 -60 3120 -60 {lab=vdd5}
N 3120 -60 3320 -60 {lab=vdd5}
C {devices/lab_pin.sym} 2120 -60 0 0 {name=l42 lab=vdd5}
N 2080 0 2080 -45 {lab=dn1}
N 2280 0 2280 -45 {lab=dn1}
N 2060 -45 2080 -45 {lab=dn1}
N 2080 -45 2280 -45 {lab=dn1}
N 2120 30 2120 60 {lab=dn1}
N 2120 60 2060 60 {lab=dn1}
N 2060 60 2060 -45 {lab=dn1}
C {devices/lab_pin.sym} 2060 60 0 0 {name=l43 lab=dn1}
N 2720 0 2720 -45 {lab=dn2}
N 2920 0 2920 -45 {lab=dn2}
N 2720 -45 2920 -45 {lab=dn2}
N 2920 -45 2940 -45 {lab=dn2}
N 2880 30 2880 60 {lab=dn2}
N 2880 60 2940 60 {lab=dn2}
N 2940 60 2940 -45 {lab=dn2}
C {devices/lab_pin.sym} 2940 60 0 1 {name=l44 lab=dn2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 220 0 0 {name=MSA L=1 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l45 lab=vss}
T {summing diode a,} 2340 260 0 0 0.2 0.2 {}
T {1:1 with MSC} 2340 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 220 0 1 {name=MSB L=1 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2680 220 0 0 {name=l46 lab=vss}
T {summing diode b,} 2660 260 0 1 0.2 0.2 {}
T {half of MON} 2660 275 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 220 0 0 {name=MSC L=1 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3120 220 0 1 {name=l47 lab=vss}
T {copies a to c, 1:1} 3140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 220 0 0 {name=MON L=1 W=8 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3320 220 0 1 {name=l48 lab=vss}
T {output sink,} 3340 260 0 0 0.2 0.2 {}
T {twice MSB} 3340 275 0 0 0.2 0.2 {}
N 2320 30 2320 110 {lab=a}
N 2320 110 2320 190 {lab=a}
N 2320 110 2260 110 {lab=a}
N 2260 110 2260 140 {lab=a}
N 2260 140 2280 140 {lab=a}
N 2280 140 3080 140 {lab=a}
N 2280 220 2280 140 {lab=a}
N 3080 220 3080 140 {lab=a}
C {devices/lab_pin.sym} 2260 110 0 0 {name=l49 lab=a}
N 2680 30 2680 110 {lab=b}
N 2680 110 2680 190 {lab=b}
N 2680 110 2740 110 {lab=b}
N 2740 110 2740 160 {lab=b}
N 2720 160 2740 160 {lab=b}
N 2740 160 3280 160 {lab=b}
N 2720 220 2720 160 {lab=b}
N 3280 220 3280 160 {lab=b}
C {devices/lab_pin.sym} 2740 110 0 1 {name=l50 lab=b}
N 3120 30 3120 60 {lab=c}
N 3120 60 3120 190 {lab=c}
N 3120 60 3060 60 {lab=c}
N 3060 60 3060 -45 {lab=c}
N 3060 -45 3080 -45 {lab=c}
N 3080 -45 3280 -45 {lab=c}
N 3080 0 3080 -45 {lab=c}
N 3280 0 3280 -45 {lab=c}
C {devices/lab_pin.sym} 3060 60 0 0 {name=l51 lab=c}
N 3320 30 3320 110 {lab=o5}
N 3320 110 3320 190 {lab=o5}
N 3320 110 3380 110 {lab=o5}
C {devices/lab_pin.sym} 3380 110 0 1 {name=l52 lab=o5}
N 2320 250 2320 300 {lab=vss}
N 2680 250 2680 300 {lab=vss}
N 3120 250 3120 300 {lab=vss}
N 3320 250 3320 300 {lab=vss}
N 2320 300 2680 300 {lab=vss}
N 2680 300 3120 300 {lab=vss}
N 3120 300 3320 300 {lab=vss}
C {devices/lab_pin.sym} 2320 300 0 0 {name=l53 lab=vss}
T {OUTPUT AND LEVEL SHIFT} 3540 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3640 0 0 0 {name=MI1P L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3660 0 0 1 {name=l54 lab=vdd5}
T {first 5 V inverter,} 3680 40 0 0 0.2 0.2 {}
T {minimum size} 3680 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 160 0 0 {name=MI1N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3660 160 0 1 {name=l55 lab=vss}
T {first 5 V inverter,} 3680 200 0 0 0.2 0.2 {}
T {minimum size} 3680 215 0 0 0.2 0.2 {}
N 3620 0 3600 0 {lab=o5}
N 3600 0 3600 80 {lab=o5}
N 3600 80 3600 160 {lab=o5}
N 3600 160 3620 160 {lab=o5}
N 3600 80 3560 80 {lab=o5}
C {devices/lab_pin.sym} 3560 80 0 0 {name=l56 lab=o5}
N 3660 30 3660 80 {lab=o5b}
N 3660 80 3660 130 {lab=o5b}
N 3660 80 3700 80 {lab=o5b}
C {devices/lab_pin.sym} 3700 80 0 1 {name=l57 lab=o5b}
N 3660 -30 3660 -60 {lab=vdd5}
N 3660 190 3660 230 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3880 0 0 0 {name=MI2P L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3900 0 0 1 {name=l58 lab=vdd5}
T {drives the hysteresis} 3920 40 0 0 0.2 0.2 {}
T {steering, minimum size} 3920 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3880 160 0 0 {name=MI2N L=0.5 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3900 160 0 1 {name=l59 lab=vss}
T {drives the hysteresis} 3920 200 0 0 0.2 0.2 {}
T {steering} 3920 215 0 0 0.2 0.2 {}
N 3860 0 3840 0 {lab=o5b}
N 3840 0 3840 80 {lab=o5b}
N 3840 80 3840 160 {lab=o5b}
N 3840 160 3860 160 {lab=o5b}
N 3840 80 3800 80 {lab=o5b}
C {devices/lab_pin.sym} 3800 80 0 0 {name=l60 lab=o5b}
N 3900 30 3900 80 {lab=o5bb}
N 3900 80 3900 130 {lab=o5bb}
N 3900 80 3940 80 {lab=o5bb}
C {devices/lab_pin.sym} 3940 80 0 1 {name=l61 lab=o5bb}
N 3900 -30 3900 -60 {lab=vdd5}
N 3900 190 3900 230 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4120 0 0 0 {name=MLDP L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4140 0 0 1 {name=l62 lab=vdd18}
T {level down to 1.8 V, thick} 4160 40 0 0 0.2 0.2 {}
T {gate takes 5 V, W 4 rises fast} 4160 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4120 160 0 0 {name=MLDN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 4140 160 0 1 {name=l63 lab=vss}
T {level down,} 4160 200 0 0 0.2 0.2 {}
T {thick gate} 4160 215 0 0 0.2 0.2 {}
N 4100 0 4080 0 {lab=o5b}
N 4080 0 4080 80 {lab=o5b}
N 4080 80 4080 160 {lab=o5b}
N 4080 160 4100 160 {lab=o5b}
N 4080 80 4040 80 {lab=o5b}
C {devices/lab_pin.sym} 4040 80 0 0 {name=l64 lab=o5b}
N 4140 30 4140 80 {lab=l1}
N 4140 80 4140 130 {lab=l1}
N 4140 80 4180 80 {lab=l1}
C {devices/lab_pin.sym} 4180 80 0 1 {name=l65 lab=l1}
N 4140 -30 4140 -60 {lab=vdd18}
N 4140 190 4140 230 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4360 0 0 0 {name=MO1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 0 0 1 {name=l66 lab=vdd18}
T {1.8 V buffer,} 4400 40 0 0 0.2 0.2 {}
T {W 1 against 0.5} 4400 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4360 160 0 0 {name=MO1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 160 0 1 {name=l67 lab=vss}
T {1.8 V buffer,} 4400 200 0 0 0.2 0.2 {}
T {W 0.5 against 1} 4400 215 0 0 0.2 0.2 {}
N 4340 0 4320 0 {lab=l1}
N 4320 0 4320 80 {lab=l1}
N 4320 80 4320 160 {lab=l1}
N 4320 160 4340 160 {lab=l1}
N 4320 80 4280 80 {lab=l1}
C {devices/lab_pin.sym} 4280 80 0 0 {name=l68 lab=l1}
N 4380 30 4380 80 {lab=l2}
N 4380 80 4380 130 {lab=l2}
N 4380 80 4420 80 {lab=l2}
C {devices/lab_pin.sym} 4420 80 0 1 {name=l69 lab=l2}
N 4380 -30 4380 -60 {lab=vdd18}
N 4380 190 4380 230 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=MO2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 0 0 1 {name=l70 lab=vdd18}
T {output drive for} 4640 40 0 0 0.2 0.2 {}
T {a gate load} 4640 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 160 0 0 {name=MO2N L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 160 0 1 {name=l71 lab=vss}
T {output drive, 0.5 um fingers} 4640 200 0 0 0.2 0.2 {}
T {converge at ff and -40 C} 4640 215 0 0 0.2 0.2 {}
N 4580 0 4560 0 {lab=l2}
N 4560 0 4560 80 {lab=l2}
N 4560 80 4560 160 {lab=l2}
N 4560 160 4580 160 {lab=l2}
N 4560 80 4520 80 {lab=l2}
C {devices/lab_pin.sym} 4520 80 0 0 {name=l72 lab=l2}
N 4620 30 4620 80 {lab=out}
N 4620 80 4620 130 {lab=out}
N 4620 80 4660 80 {lab=out}
C {devices/lab_pin.sym} 4660 80 0 1 {name=l73 lab=out}
N 4620 -30 4620 -60 {lab=vdd18}
N 4620 190 4620 230 {lab=vss}
N 3660 -60 3900 -60 {lab=vdd5}
C {devices/lab_pin.sym} 3660 -60 0 0 {name=l74 lab=vdd5}
N 4140 -60 4380 -60 {lab=vdd18}
N 4380 -60 4620 -60 {lab=vdd18}
C {devices/lab_pin.sym} 4140 -60 0 0 {name=l75 lab=vdd18}
N 3660 230 3900 230 {lab=vss}
N 3900 230 4140 230 {lab=vss}
N 4140 230 4380 230 {lab=vss}
N 4380 230 4620 230 {lab=vss}
C {devices/lab_pin.sym} 3660 230 0 0 {name=l76 lab=vss}
T {TRIM DAC, 60 NA UNITS OF W 0.5 L 16, CODE 64 IS ZERO} -60 560 0 0 0.3 0.3 {}
T {Every unit is its own W 0.5 instance, as drawn. The kit models a W 64 nf 64 device} -60 600 0 0 0.2 0.2 {}
T {as one wide device, with up to 1.7 times the current of 64 single units.} -60 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 970 0 0 {name=MDR[41:0] L=16 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l77 lab=vss}
T {reference diode, 42 units,} 40 1010 0 0 0.2 0.2 {}
T {centres the step over corners} 40 1025 0 0 0.2 0.2 {}
N 20 860 20 900 {lab=ndac}
N 20 900 20 940 {lab=ndac}
N 20 900 -40 900 {lab=ndac}
N -40 900 -40 1050 {lab=ndac}
N -20 970 -20 1050 {lab=ndac}
C {devices/lab_pin.sym} 20 860 0 0 {name=l78 lab=ndac}
N 20 1000 20 1080 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MSP0 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 800 0 1 {name=l79 lab=vss}
T {bit 0 to dn1,} 240 840 0 0 0.2 0.2 {}
T {minimum 5 V switch} 240 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 800 0 0 {name=MSN0 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 800 0 1 {name=l80 lab=vss}
T {bit 0 to dn2,} 420 840 0 0 0.2 0.2 {}
T {minimum 5 V switch} 420 855 0 0 0.2 0.2 {}
N 220 770 220 700 {lab=dn1}
N 400 770 400 730 {lab=dn2}
N 180 800 150 800 {lab=trim0}
C {devices/lab_pin.sym} 150 800 0 0 {name=l81 lab=trim0}
N 360 800 340 800 {lab=t0b}
C {devices/lab_pin.sym} 340 800 0 0 {name=l82 lab=t0b}
N 220 830 220 890 {lab=x0}
N 400 830 400 890 {lab=x0}
N 220 890 310 890 {lab=x0}
N 310 890 400 890 {lab=x0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 290 970 0 0 {name=MD0 L=16 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 310 970 0 1 {name=l83 lab=vss}
T {bit 0 sink, 1 unit} 330 1010 0 0 0.2 0.2 {}
N 310 940 310 890 {lab=x0}
N 270 970 270 1050 {lab=ndac}
N 310 1000 310 1080 {lab=vss}
C {devices/lab_pin.sym} 400 890 0 1 {name=l84 lab=x0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 800 0 0 {name=MSP1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 800 0 1 {name=l85 lab=vss}
T {bit 1 to dn1,} 600 840 0 0 0.2 0.2 {}
T {minimum 5 V switch} 600 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 800 0 0 {name=MSN1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 760 800 0 1 {name=l86 lab=vss}
T {bit 1 to dn2,} 780 840 0 0 0.2 0.2 {}
T {minimum 5 V switch} 780 855 0 0 0.2 0.2 {}
N 580 770 580 700 {lab=dn1}
N 760 770 760 730 {lab=dn2}
N 540 800 510 800 {lab=trim1}
C {devices/lab_pin.sym} 510 800 0 0 {name=l87 lab=trim1}
N 720 800 700 800 {lab=t1b}
C {devices/lab_pin.sym} 700 800 0 0 {name=l88 lab=t1b}
N 580 830 580 890 {lab=x1}
N 760 830 760 890 {lab=x1}
N 580 890 670 890 {lab=x1}
N 670 890 760 890 {lab=x1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 650 970 0 0 {name=MD1[1:0] L=16 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 670 970 0 1 {name=l89 lab=vss}
T {bit 1 sink, 2 units} 690 1010 0 0 0.2 0.2 {}
N 670 940 670 890 {lab=x1}
N 630 970 630 1050 {lab=ndac}
N 670 1000 670 1080 {lab=vss}
C {devices/lab_pin.sym} 760 890 0 1 {name=l90 lab=x1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 800 0 0 {name=MSP2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 940 800 0 1 {name=l91 lab=vss}
T {bit 2 to dn1,} 960 840 0 0 0.2 0.2 {}
T {minimum 5 V switch} 960 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 800 0 0 {name=MSN2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l92 lab=vss}
T {bit 2 to dn2,} 1140 840 0 0 0.2 0.2 {}
T {minimum 5 V switch} 1140 855 0 0 0.2 0.2 {}
N 940 770 940 700 {lab=dn1}
N 1120 770 1120 730 {lab=dn2}
N 900 800 870 800 {lab=trim2}
C {devices/lab_pin.sym} 870 800 0 0 {name=l93 lab=trim2}
N 1080 800 1060 800 {lab=t2b}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l94 lab=t2b}
N 940 830 940 890 {lab=x2}
N 1120 830 1120 890 {lab=x2}
N 940 890 1030 890 {lab=x2}
N 1030 890 1120 890 {lab=x2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1010 970 0 0 {name=MD2[3:0] L=16 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1030 970 0 1 {name=l95 lab=vss}
T {bit 2 sink, 4 units} 1050 1010 0 0 0.2 0.2 {}
N 1030 940 1030 890 {lab=x2}
N 990 970 990 1050 {lab=ndac}
N 1030 1000 1030 1080 {lab=vss}
C {devices/lab_pin.sym} 1120 890 0 1 {name=l96 lab=x2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 800 0 0 {name=MSP3 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l97 lab=vss}
T {bit 3 to dn1,} 1320 840 0 0 0.2 0.2 {}
T {minimum 5 V switch} 1320 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 800 0 0 {name=MSN3 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l98 lab=vss}
T {bit 3 to dn2,} 1500 840 0 0 0.2 0.2 {}
T {minimum 5 V switch} 1500 855 0 0 0.2 0.2 {}
N 1300 770 1300 700 {lab=dn1}
N 1480 770 1480 730 {lab=dn2}
N 1260 800 1230 800 {lab=trim3}
C {devices/lab_pin.sym} 1230 800 0 0 {name=l99 lab=trim3}
N 1440 800 1420 800 {lab=t3b}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l100 lab=t3b}
N 1300 830 1300 890 {lab=x3}
N 1480 830 1480 890 {lab=x3}
N 1300 890 1390 890 {lab=x3}
N 1390 890 1480 890 {lab=x3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1370 970 0 0 {name=MD3[7:0] L=16 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1390 970 0 1 {name=l101 lab=vss}
T {bit 3 sink, 8 units} 1410 1010 0 0 0.2 0.2 {}
N 1390 940 1390 890 {lab=x3}
N 1350 970 1350 1050 {lab=ndac}
N 1390 1000 1390 1080 {lab=vss}
C {devices/lab_pin.sym} 1480 890 0 1 {name=l102 lab=x3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 800 0 0 {name=MSP4 L=0.5 W=2.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 800 0 1 {name=l103 lab=vss}
T {bit 4 to dn1,} 1680 840 0 0 0.2 0.2 {}
T {W 2 for 16 units} 1680 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 800 0 0 {name=MSN4 L=0.5 W=2.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1840 800 0 1 {name=l104 lab=vss}
T {bit 4 to dn2,} 1860 840 0 0 0.2 0.2 {}
T {W 2 for 16 units} 1860 855 0 0 0.2 0.2 {}
N 1660 770 1660 700 {lab=dn1}
N 1840 770 1840 730 {lab=dn2}
N 1620 800 1590 800 {lab=trim4}
C {devices/lab_pin.sym} 1590 800 0 0 {name=l105 lab=trim4}
N 1800 800 1780 800 {lab=t4b}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l106 lab=t4b}
N 1660 830 1660 890 {lab=x4}
N 1840 830 1840 890 {lab=x4}
N 1660 890 1750 890 {lab=x4}
N 1750 890 1840 890 {lab=x4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1730 970 0 0 {name=MD4[15:0] L=16 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1750 970 0 1 {name=l107 lab=vss}
T {bit 4 sink, 16 units} 1770 1010 0 0 0.2 0.2 {}
N 1750 940 1750 890 {lab=x4}
N 1710 970 1710 1050 {lab=ndac}
N 1750 1000 1750 1080 {lab=vss}
C {devices/lab_pin.sym} 1840 890 0 1 {name=l108 lab=x4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 800 0 0 {name=MSP5 L=0.5 W=4.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l109 lab=vss}
T {bit 5 to dn1,} 2040 840 0 0 0.2 0.2 {}
T {W 4 for 32 units} 2040 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 800 0 0 {name=MSN5 L=0.5 W=4.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2200 800 0 1 {name=l110 lab=vss}
T {bit 5 to dn2,} 2220 840 0 0 0.2 0.2 {}
T {W 4 for 32 units} 2220 855 0 0 0.2 0.2 {}
N 2020 770 2020 700 {lab=dn1}
N 2200 770 2200 730 {lab=dn2}
N 1980 800 1950 800 {lab=trim5}
C {devices/lab_pin.sym} 1950 800 0 0 {name=l111 lab=trim5}
N 2160 800 2140 800 {lab=t5b}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l112 lab=t5b}
N 2020 830 2020 890 {lab=x5}
N 2200 830 2200 890 {lab=x5}
N 2020 890 2110 890 {lab=x5}
N 2110 890 2200 890 {lab=x5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2090 970 0 0 {name=MD5[31:0] L=16 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2110 970 0 1 {name=l113 lab=vss}
T {bit 5 sink, 32 units} 2130 1010 0 0 0.2 0.2 {}
N 2110 940 2110 890 {lab=x5}
N 2070 970 2070 1050 {lab=ndac}
N 2110 1000 2110 1080 {lab=vss}
C {devices/lab_pin.sym} 2200 890 0 1 {name=l114 lab=x5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2360 800 0 0 {name=MSP6 L=0.5 W=8.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2380 800 0 1 {name=l115 lab=vss}
T {bit 6 to dn1,} 2400 840 0 0 0.2 0.2 {}
T {W 8 for 64 units} 2400 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2540 800 0 0 {name=MSN6 L=0.5 W=8.0 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2560 800 0 1 {name=l116 lab=vss}
T {bit 6 to dn2,} 2580 840 0 0 0.2 0.2 {}
T {W 8 for 64 units} 2580 855 0 0 0.2 0.2 {}
N 2380 770 2380 700 {lab=dn1}
N 2560 770 2560 730 {lab=dn2}
N 2340 800 2310 800 {lab=trim6}
C {devices/lab_pin.sym} 2310 800 0 0 {name=l117 lab=trim6}
N 2520 800 2500 800 {lab=t6b}
C {devices/lab_pin.sym} 2500 800 0 0 {name=l118 lab=t6b}
N 2380 830 2380 890 {lab=x6}
N 2560 830 2560 890 {lab=x6}
N 2380 890 2470 890 {lab=x6}
N 2470 890 2560 890 {lab=x6}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2450 970 0 0 {name=MD6[63:0] L=16 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2470 970 0 1 {name=l119 lab=vss}
T {bit 6 sink, 64 units} 2490 1010 0 0 0.2 0.2 {}
N 2470 940 2470 890 {lab=x6}
N 2430 970 2430 1050 {lab=ndac}
N 2470 1000 2470 1080 {lab=vss}
C {devices/lab_pin.sym} 2560 890 0 1 {name=l120 lab=x6}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2780 800 0 0 {name=MSH L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2800 800 0 1 {name=l121 lab=vss}
T {always on, matches} 2820 840 0 0 0.2 0.2 {}
T {the bit switches} 2820 855 0 0 0.2 0.2 {}
N 2800 770 2800 730 {lab=dn2}
N 2760 800 2730 800 {lab=vdd18}
C {devices/lab_pin.sym} 2730 800 0 0 {name=l122 lab=vdd18}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2780 970 0 0 {name=MDH L=16 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2800 970 0 1 {name=l123 lab=vss}
T {one unit on dn2} 2820 1010 0 0 0.2 0.2 {}
T {centres code 64} 2820 1025 0 0 0.2 0.2 {}
N 2800 830 2800 890 {lab=xh}
N 2800 890 2800 940 {lab=xh}
N 2800 890 2840 890 {lab=xh}
C {devices/lab_pin.sym} 2840 890 0 1 {name=l124 lab=xh}
N 2760 970 2760 1050 {lab=ndac}
N 2800 1000 2800 1080 {lab=vss}
T {HYSTERESIS} 3020 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 800 0 0 {name=MH1 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3100 800 0 1 {name=l125 lab=vss}
T {to dn1 while out is high,} 3120 840 0 0 0.2 0.2 {}
T {minimum 5 V switch} 3120 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3240 800 0 0 {name=MH2 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3260 800 0 1 {name=l126 lab=vss}
T {to dn2 while out is low,} 3280 840 0 0 0.2 0.2 {}
T {minimum 5 V switch} 3280 855 0 0 0.2 0.2 {}
N 3100 770 3100 700 {lab=dn1}
N 3260 770 3260 730 {lab=dn2}
N 3060 800 3030 800 {lab=o5bb}
C {devices/lab_pin.sym} 3030 800 0 0 {name=l127 lab=o5bb}
N 3220 800 3200 800 {lab=o5b}
C {devices/lab_pin.sym} 3200 800 0 0 {name=l128 lab=o5b}
N 3100 830 3100 890 {lab=hy}
N 3260 830 3260 890 {lab=hy}
N 3100 890 3180 890 {lab=hy}
N 3180 890 3260 890 {lab=hy}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3160 970 0 0 {name=MHE L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3180 970 0 1 {name=l129 lab=vss}
T {hysteresis enable,} 3200 1010 0 0 0.2 0.2 {}
T {minimum 5 V switch} 3200 1025 0 0 0.2 0.2 {}
N 3180 940 3180 890 {lab=hy}
N 3140 970 3110 970 {lab=hyst_en}
C {devices/lab_pin.sym} 3110 970 0 0 {name=l130 lab=hyst_en}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3160 1130 0 0 {name=MHS[14:0] L=16 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3180 1130 0 1 {name=l131 lab=vss}
T {hysteresis sink, 15 units} 3200 1170 0 0 0.2 0.2 {}
T {for 10 to 20 mV} 3200 1185 0 0 0.2 0.2 {}
N 3180 1000 3180 1060 {lab=hx}
N 3180 1060 3180 1100 {lab=hx}
N 3180 1060 3220 1060 {lab=hx}
C {devices/lab_pin.sym} 3220 1060 0 1 {name=l132 lab=hx}
N 3140 1130 3140 1050 {lab=ndac}
N 3180 1160 3180 1190 {lab=vss}
C {devices/lab_pin.sym} 3180 1190 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 3100 890 0 0 {name=l134 lab=hy}
N 220 700 580 700 {lab=dn1}
N 580 700 940 700 {lab=dn1}
N 940 700 1300 700 {lab=dn1}
N 1300 700 1660 700 {lab=dn1}
N 1660 700 2020 700 {lab=dn1}
N 2020 700 2380 700 {lab=dn1}
N 2380 700 3100 700 {lab=dn1}
N 3100 700 3180 700 {lab=dn1}
C {devices/lab_pin.sym} 3180 700 0 1 {name=l135 lab=dn1}
N 400 730 760 730 {lab=dn2}
N 760 730 1120 730 {lab=dn2}
N 1120 730 1480 730 {lab=dn2}
N 1480 730 1840 730 {lab=dn2}
N 1840 730 2200 730 {lab=dn2}
N 2200 730 2560 730 {lab=dn2}
N 2560 730 2800 730 {lab=dn2}
N 2800 730 3260 730 {lab=dn2}
N 3260 730 3340 730 {lab=dn2}
C {devices/lab_pin.sym} 3340 730 0 1 {name=l136 lab=dn2}
N -40 1050 -20 1050 {lab=ndac}
N -20 1050 270 1050 {lab=ndac}
N 270 1050 630 1050 {lab=ndac}
N 630 1050 990 1050 {lab=ndac}
N 990 1050 1350 1050 {lab=ndac}
N 1350 1050 1710 1050 {lab=ndac}
N 1710 1050 2070 1050 {lab=ndac}
N 2070 1050 2430 1050 {lab=ndac}
N 2430 1050 2760 1050 {lab=ndac}
N 2760 1050 3140 1050 {lab=ndac}
N 20 1080 310 1080 {lab=vss}
N 310 1080 670 1080 {lab=vss}
N 670 1080 1030 1080 {lab=vss}
N 1030 1080 1390 1080 {lab=vss}
N 1390 1080 1750 1080 {lab=vss}
N 1750 1080 2110 1080 {lab=vss}
N 2110 1080 2470 1080 {lab=vss}
N 2470 1080 2800 1080 {lab=vss}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l137 lab=vss}
T {BIT COMPLEMENTS, 1.8 V} -60 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1340 0 0 {name=MT0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1340 0 1 {name=l138 lab=vdd18}
T {minimum 1.8 V} 240 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MT0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l139 lab=vss}
T {minimum 1.8 V} 240 1540 0 0 0.2 0.2 {}
N 180 1340 160 1340 {lab=trim0}
N 160 1340 160 1420 {lab=trim0}
N 160 1420 160 1500 {lab=trim0}
N 160 1500 180 1500 {lab=trim0}
N 160 1420 120 1420 {lab=trim0}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l140 lab=trim0}
N 220 1370 220 1420 {lab=t0b}
N 220 1420 220 1470 {lab=t0b}
N 220 1420 260 1420 {lab=t0b}
C {devices/lab_pin.sym} 260 1420 0 1 {name=l141 lab=t0b}
N 220 1310 220 1280 {lab=vdd18}
N 220 1530 220 1570 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 1340 0 0 {name=MT1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1340 0 1 {name=l142 lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 560 1500 0 0 {name=MT1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l143 lab=vss}
N 540 1340 520 1340 {lab=trim1}
N 520 1340 520 1420 {lab=trim1}
N 520 1420 520 1500 {lab=trim1}
N 520 1500 540 1500 {lab=trim1}
N 520 1420 480 1420 {lab=trim1}
C {devices/lab_pin.sym} 480 1420 0 0 {name=l144 lab=trim1}
N 580 1370 580 1420 {lab=t1b}
N 580 1420 580 1470 {lab=t1b}
N 580 1420 620 1420 {lab=t1b}
C {devices/lab_pin.sym} 620 1420 0 1 {name=l145 lab=t1b}
N 580 1310 580 1280 {lab=vdd18}
N 580 1530 580 1570 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 1340 0 0 {name=MT2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1340 0 1 {name=l146 lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 920 1500 0 0 {name=MT2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1500 0 1 {name=l147 lab=vss}
N 900 1340 880 1340 {lab=trim2}
N 880 1340 880 1420 {lab=trim2}
N 880 1420 880 1500 {lab=trim2}
N 880 1500 900 1500 {lab=trim2}
N 880 1420 840 1420 {lab=trim2}
C {devices/lab_pin.sym} 840 1420 0 0 {name=l148 lab=trim2}
N 940 1370 940 1420 {lab=t2b}
N 940 1420 940 1470 {lab=t2b}
N 940 1420 980 1420 {lab=t2b}
C {devices/lab_pin.sym} 980 1420 0 1 {name=l149 lab=t2b}
N 940 1310 940 1280 {lab=vdd18}
N 940 1530 940 1570 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1340 0 0 {name=MT3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1340 0 1 {name=l150 lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1500 0 0 {name=MT3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1500 0 1 {name=l151 lab=vss}
N 1260 1340 1240 1340 {lab=trim3}
N 1240 1340 1240 1420 {lab=trim3}
N 1240 1420 1240 1500 {lab=trim3}
N 1240 1500 1260 1500 {lab=trim3}
N 1240 1420 1200 1420 {lab=trim3}
C {devices/lab_pin.sym} 1200 1420 0 0 {name=l152 lab=trim3}
N 1300 1370 1300 1420 {lab=t3b}
N 1300 1420 1300 1470 {lab=t3b}
N 1300 1420 1340 1420 {lab=t3b}
C {devices/lab_pin.sym} 1340 1420 0 1 {name=l153 lab=t3b}
N 1300 1310 1300 1280 {lab=vdd18}
N 1300 1530 1300 1570 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1340 0 0 {name=MT4P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1340 0 1 {name=l154 lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1500 0 0 {name=MT4N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1500 0 1 {name=l155 lab=vss}
N 1620 1340 1600 1340 {lab=trim4}
N 1600 1340 1600 1420 {lab=trim4}
N 1600 1420 1600 1500 {lab=trim4}
N 1600 1500 1620 1500 {lab=trim4}
N 1600 1420 1560 1420 {lab=trim4}
C {devices/lab_pin.sym} 1560 1420 0 0 {name=l156 lab=trim4}
N 1660 1370 1660 1420 {lab=t4b}
N 1660 1420 1660 1470 {lab=t4b}
N 1660 1420 1700 1420 {lab=t4b}
C {devices/lab_pin.sym} 1700 1420 0 1 {name=l157 lab=t4b}
N 1660 1310 1660 1280 {lab=vdd18}
N 1660 1530 1660 1570 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1340 0 0 {name=MT5P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1340 0 1 {name=l158 lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MT5N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l159 lab=vss}
N 1980 1340 1960 1340 {lab=trim5}
N 1960 1340 1960 1420 {lab=trim5}
N 1960 1420 1960 1500 {lab=trim5}
N 1960 1500 1980 1500 {lab=trim5}
N 1960 1420 1920 1420 {lab=trim5}
C {devices/lab_pin.sym} 1920 1420 0 0 {name=l160 lab=trim5}
N 2020 1370 2020 1420 {lab=t5b}
N 2020 1420 2020 1470 {lab=t5b}
N 2020 1420 2060 1420 {lab=t5b}
C {devices/lab_pin.sym} 2060 1420 0 1 {name=l161 lab=t5b}
N 2020 1310 2020 1280 {lab=vdd18}
N 2020 1530 2020 1570 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2360 1340 0 0 {name=MT6P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1340 0 1 {name=l162 lab=vdd18}
C {sky130_fd_pr/nfet_01v8.sym} 2360 1500 0 0 {name=MT6N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 1500 0 1 {name=l163 lab=vss}
N 2340 1340 2320 1340 {lab=trim6}
N 2320 1340 2320 1420 {lab=trim6}
N 2320 1420 2320 1500 {lab=trim6}
N 2320 1500 2340 1500 {lab=trim6}
N 2320 1420 2280 1420 {lab=trim6}
C {devices/lab_pin.sym} 2280 1420 0 0 {name=l164 lab=trim6}
N 2380 1370 2380 1420 {lab=t6b}
N 2380 1420 2380 1470 {lab=t6b}
N 2380 1420 2420 1420 {lab=t6b}
C {devices/lab_pin.sym} 2420 1420 0 1 {name=l165 lab=t6b}
N 2380 1310 2380 1280 {lab=vdd18}
N 2380 1530 2380 1570 {lab=vss}
N 220 1280 580 1280 {lab=vdd18}
N 580 1280 940 1280 {lab=vdd18}
N 940 1280 1300 1280 {lab=vdd18}
N 1300 1280 1660 1280 {lab=vdd18}
N 1660 1280 2020 1280 {lab=vdd18}
N 2020 1280 2380 1280 {lab=vdd18}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l166 lab=vdd18}
N 220 1560 580 1560 {lab=vss}
N 580 1560 940 1560 {lab=vss}
N 940 1560 1300 1560 {lab=vss}
N 1300 1560 1660 1560 {lab=vss}
N 1660 1560 2020 1560 {lab=vss}
N 2020 1560 2380 1560 {lab=vss}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l167 lab=vss}
