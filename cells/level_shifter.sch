v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd5}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vdd18}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=inb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd18}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd18}
T {input inverter at VDD18} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=inb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {input inverter at VDD18} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M3 L=0.5 W=8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {wins over M5 at 1.62 V, -40 C} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M4 L=0.5 W=8 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=n2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=inb}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {matches M3} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd5}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd5}
T {weak latch load} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd5}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd5}
T {weak latch load} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=nov18}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {forces out low while VDD18 is absent} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=M12 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 lab=nov18}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 320 170 0 0 {name=l31 lab=pu}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd5}
T {weak pull-up, two in series} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=M14 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l33 lab=pu}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 620 170 0 0 {name=l35 lab=vdd5}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd5}
T {weak pull-up, two in series} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 lab=nov18}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=vdd18}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
T {VDD18 present detector} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 200 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 lab=outb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=n2}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l43 lab=vdd5}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd5}
T {output buffer} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l45 lab=outb}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 lab=n2}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
T {output buffer} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=outb}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd5}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd5}
T {output buffer} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 280 400 0 0 {name=l54 lab=outb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l56 lab=vss}
T {output buffer} 340 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 400 0 0 {name=Cw_inb value=10f m=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l57 lab=inb}
C {devices/lab_pin.sym} 600 430 0 0 {name=l58 lab=vss}
T {wire-load estimate} 640 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 400 0 0 {name=Cw_n1 value=10f m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l59 lab=n1}
C {devices/lab_pin.sym} 900 430 0 0 {name=l60 lab=vss}
T {wire-load estimate} 940 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 400 0 0 {name=Cw_n2 value=10f m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l61 lab=n2}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l62 lab=vss}
T {wire-load estimate} 1240 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 400 0 0 {name=Cw_nov18 value=10f m=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l63 lab=nov18}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l64 lab=vss}
T {wire-load estimate} 1540 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 600 0 0 {name=Cw_out value=10f m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} 0 630 0 0 {name=l66 lab=vss}
T {wire-load estimate} 40 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 600 0 0 {name=Cw_outb value=10f m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l67 lab=outb}
C {devices/lab_pin.sym} 300 630 0 0 {name=l68 lab=vss}
T {wire-load estimate} 340 640 0 0 0.2 0.2 {}
