v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -380 0 0 {name=p1 lab=vdd5}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -300 -320 0 0 {name=p4 lab=iocp}
C {devices/opin.sym} -300 -300 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -300 -280 0 0 {name=p6 lab=ib_pre}
C {devices/iopin.sym} -300 -260 0 0 {name=p7 lab=ib_tri}
C {devices/iopin.sym} -300 -240 0 0 {name=p8 lab=ib_cmpa}
C {devices/iopin.sym} -300 -220 0 0 {name=p9 lab=ib_cmpb}
C {devices/iopin.sym} -300 -200 0 0 {name=p10 lab=iref_a}
C {devices/iopin.sym} -300 -180 0 0 {name=p11 lab=iref_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=M1 L=4 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {diode for 10 uA, long for matching} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 100 0 0 {name=M2 L=4 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 lab=ib_pre}
C {devices/lab_pin.sym} 440 100 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 480 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 lab=vss}
T {1:1 mirror, 10 uA sink} 500 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 100 0 0 {name=M3 L=4 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l9 lab=ib_tri}
C {devices/lab_pin.sym} 700 100 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 740 130 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 lab=vss}
T {1:1 mirror, 10 uA sink} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 100 0 0 {name=M4 L=4 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l13 lab=ib_cmpa}
C {devices/lab_pin.sym} 960 100 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l16 lab=vss}
T {1:1 mirror, 10 uA sink} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 100 0 0 {name=M5 L=4 W=5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l17 lab=ib_cmpb}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l20 lab=vss}
T {1:1 mirror, 10 uA sink} 1280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 100 0 0 {name=M6 L=8 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l21 lab=iocp}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l22 lab=iocp}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l24 lab=vss}
T {diode for 10 uA, W*L 80 um2 for 2% match} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 100 0 0 {name=M7 L=8 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l25 lab=iref_a}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l26 lab=iocp}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l28 lab=vss}
T {1:1 mirror, separate instance} 1800 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 100 0 0 {name=M8 L=8 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l29 lab=iref_b}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l30 lab=iocp}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l32 lab=vss}
T {1:1 mirror, separate instance} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 300 0 0 {name=R1 L=1254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l33 lab=vdd5}
C {devices/lab_pin.sym} 200 330 0 0 {name=l34 lab=vcm}
C {devices/lab_pin.sym} 180 300 0 0 {name=l35 lab=vss}
T {1.25 Mohm, 2 uA divider} 220 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 300 0 0 {name=R2 L=1254 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 270 0 0 {name=l36 lab=vcm}
C {devices/lab_pin.sym} 460 330 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 440 300 0 0 {name=l38 lab=vss}
T {1.25 Mohm, equal to R1} 480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 300 0 0 {name=C1 W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l39 lab=vcm}
C {devices/lab_pin.sym} 720 330 0 0 {name=l40 lab=vss}
T {10 pF, divider pole 25 kHz} 740 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 300 0 0 {name=Cw_ibias m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 980 270 0 0 {name=l41 lab=ibias}
C {devices/lab_pin.sym} 980 330 0 0 {name=l42 lab=vss}
T {wire-load estimate} 1000 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 300 0 0 {name=Cw_iocp m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 270 0 0 {name=l43 lab=iocp}
C {devices/lab_pin.sym} 1240 330 0 0 {name=l44 lab=vss}
T {wire-load estimate} 1260 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 300 0 0 {name=Cw_vcm m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l46 lab=vss}
T {wire-load estimate} 1520 340 0 0 0.2 0.2 {}
