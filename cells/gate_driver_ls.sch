v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=vdd5}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -320 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=MP_stage1 L=0.5 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l1 lab=stage1}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 70 0 0 {name=l3 lab=vdd5}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=vdd5}
T {stage 1, same load on level_shifter as HS} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MN_stage1 L=0.5 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l5 lab=stage1}
C {devices/lab_pin.sym} 480 100 0 1 {name=l6 lab=in}
C {devices/lab_pin.sym} 520 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {stage 1, same load on level_shifter as HS} 540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 100 0 0 {name=MP_stage2 L=0.5 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l9 lab=stage2}
C {devices/lab_pin.sym} 780 100 0 1 {name=l10 lab=stage1}
C {devices/lab_pin.sym} 820 70 0 0 {name=l11 lab=vdd5}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vdd5}
T {stage 2, parity for a non-inverting chain} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 100 0 0 {name=MN_stage2 L=0.5 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l13 lab=stage2}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l14 lab=stage1}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l16 lab=vss}
T {stage 2, parity for a non-inverting chain} 1140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 100 0 0 {name=MP_stage3 L=0.5 W=60 nf=6 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l17 lab=stage3}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l18 lab=stage2}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l19 lab=vdd5}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l20 lab=vdd5}
T {stage 3, taper 3} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 100 0 0 {name=MN_stage3 L=0.5 W=24 nf=3 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l21 lab=stage3}
C {devices/lab_pin.sym} 1680 100 0 1 {name=l22 lab=stage2}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {stage 3, taper 3} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=MP_stage4 L=0.5 W=80 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 180 300 0 1 {name=l26 lab=stage3}
C {devices/lab_pin.sym} 220 270 0 0 {name=l27 lab=vdd5}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 lab=vdd5}
T {stage 4 PMOS, turns LS on} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 500 0 0 {name=MN_stage4a L=0.5 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l100 lab=out}
C {devices/lab_pin.sym} 180 500 0 1 {name=l101 lab=stage3}
C {devices/lab_pin.sym} 220 530 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 220 500 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 500 0 0 {name=MN_stage4b L=0.5 W=100 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l104 lab=out}
C {devices/lab_pin.sym} 480 500 0 1 {name=l105 lab=stage3}
C {devices/lab_pin.sym} 520 530 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 520 500 0 0 {name=l107 lab=vss}
T {stage 4 NMOS, 200 um as two instances, 10 ohm holds gn against Miller current} 240 560 0 0 0.2 0.2 {}
T {No instance is wider than 100 um, so no single body network of the kit model carries a whole driver's junction current.} 240 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 300 0 0 {name=Cw_stage1 value=10f m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l33 lab=stage1}
C {devices/lab_pin.sym} 800 330 0 0 {name=l34 lab=vss}
T {wire-load estimate, minimum net} 840 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 300 0 0 {name=Cw_stage2 value=10f m=1}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l35 lab=stage2}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l36 lab=vss}
T {wire-load estimate, minimum net} 1140 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 300 0 0 {name=Cw_stage3 value=40f m=1}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l37 lab=stage3}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l38 lab=vss}
T {wire-load estimate, 200 um to the last stage} 1440 340 0 0 0.2 0.2 {}
