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
T {INPUT INVERTER, VDD18} -60 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=1 nf=2 mult=1 spiceprefix=X model=nfet_01v8}
N 20 -160 20 -130 {lab=vdd18}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l1 lab=vdd18}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 lab=vdd18}
N 20 30 20 60 {lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
N -20 -100 -40 -100 {lab=in}
N -40 -100 -40 -50 {lab=in}
N -40 -50 -40 0 {lab=in}
N -40 0 -20 0 {lab=in}
N -80 -50 -40 -50 {lab=in}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l5 lab=in}
N 20 -70 20 -50 {lab=inb}
N 20 -50 20 -30 {lab=inb}
N 20 -50 100 -50 {lab=inb}
N 100 -50 160 -50 {lab=inb}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l6 lab=inb}
C {devices/capa.sym} 100 -20 0 0 {name=Cw_inb value=10f m=1}
N 100 10 100 60 {lab=vss}
C {devices/lab_pin.sym} 100 60 0 1 {name=l7 lab=vss}
T {W 2 against 1} 40 -120 0 0 0.2 0.2 {}
T {for even inb edges, N in 0.5 um fingers} 40 -105 0 0 0.2 0.2 {}
T {INPUT PAIR AND LATCH} 260 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -100 0 1 {name=M5 L=1 W=0.42 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M3 L=0.5 W=8 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=M4 L=0.5 W=8 nf=2 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
N 320 -160 320 -130 {lab=vdd5}
N 320 -160 720 -160 {lab=vdd5}
N 720 -160 720 -130 {lab=vdd5}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l8 lab=vdd5}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l9 lab=vdd5}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l10 lab=vdd5}
N 320 -70 320 -50 {lab=n1}
N 320 -50 320 -30 {lab=n1}
N 720 -70 720 -50 {lab=n2}
N 720 -50 720 -30 {lab=n2}
N 360 -100 420 -100 {lab=n2}
N 420 -100 620 -50 {lab=n2}
N 620 -50 720 -50 {lab=n2}
N 680 -100 620 -100 {lab=n1}
N 620 -100 420 -50 {lab=n1}
N 420 -50 380 -50 {lab=n1}
N 380 -50 320 -50 {lab=n1}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l11 lab=n1}
N 720 -50 860 -50 {lab=n2}
N 860 -50 1120 -50 {lab=n2}
N 1120 -50 1120 -30 {lab=n2}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l12 lab=n2}
N 280 0 240 0 {lab=in}
C {devices/lab_pin.sym} 240 0 0 0 {name=l13 lab=in}
N 680 0 640 0 {lab=inb}
C {devices/lab_pin.sym} 640 0 0 0 {name=l14 lab=inb}
N 1080 0 1040 0 {lab=nov18}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l15 lab=nov18}
N 320 30 320 80 {lab=vss}
N 320 80 380 80 {lab=vss}
N 380 80 720 80 {lab=vss}
N 720 30 720 80 {lab=vss}
N 720 80 860 80 {lab=vss}
N 860 80 1120 80 {lab=vss}
N 1120 30 1120 80 {lab=vss}
C {devices/lab_pin.sym} 320 80 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l19 lab=vss}
C {devices/capa.sym} 380 20 0 0 {name=Cw_n1 value=10f m=1}
N 380 -10 380 -50 {lab=n1}
N 380 50 380 80 {lab=vss}
C {devices/capa.sym} 860 10 0 0 {name=Cw_n2 value=10f m=1}
N 860 -50 860 -20 {lab=n2}
N 860 40 860 80 {lab=vss}
T {M3, M4 W 8 overpower M5, M6 at 1.62 V and -40 C} 240 110 0 0 0.2 0.2 {}
T {M5, M6 0.42/1 are weak loads, so the pair wins} 240 130 0 0 0.2 0.2 {}
T {M7 W 1 holds n2 low against M6} 1040 110 0 0 0.2 0.2 {}
T {fully on, with little load on n2} 1040 130 0 0 0.2 0.2 {}
T {VDD18-ABSENT DEFAULT} -60 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 330 0 0 {name=R_default L=2150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 330 2 0 {name=C_default W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 420 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
N 0 300 0 280 {lab=vdd5}
N 0 280 300 280 {lab=vdd5}
N 300 280 300 300 {lab=vdd5}
C {devices/lab_pin.sym} 0 280 0 0 {name=l20 lab=vdd5}
C {devices/lab_pin.sym} -20 330 0 0 {name=l21 lab=vdd5}
N 0 360 0 380 {lab=nov18}
N 0 380 300 380 {lab=nov18}
N 300 360 300 380 {lab=nov18}
N 300 380 580 380 {lab=nov18}
N 580 380 580 390 {lab=nov18}
N 580 380 760 380 {lab=nov18}
N 760 380 860 380 {lab=nov18}
C {devices/lab_pin.sym} 860 380 0 1 {name=l22 lab=nov18}
C {devices/capa.sym} 760 410 0 0 {name=Cw_nov18 value=10f m=1}
N 760 440 760 470 {lab=vss}
N 540 420 500 420 {lab=vdd18}
C {devices/lab_pin.sym} 500 420 0 0 {name=l23 lab=vdd18}
N 580 450 580 470 {lab=vss}
N 580 470 760 470 {lab=vss}
C {devices/lab_pin.sym} 580 470 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 580 420 0 1 {name=l25 lab=vss}
T {R_default 2.1 Mohm has no threshold, so nov18} -120 500 0 0 0.2 0.2 {}
T {follows VDD5 from 0 V. It draws 2.5 uA with VDD18 up.} -120 520 0 0 0.2 0.2 {}
T {Body on VDD5, so it sits over an n-well tied to VDD5} -120 540 0 0 0.2 0.2 {}
T {C_default 8 x 8 lifts nov18 with a 1 us ramp,} 340 230 0 0 0.2 0.2 {}
T {before R_default can. Bottom plate (c1) on VDD5} 340 250 0 0 0.2 0.2 {}
T {M13 sinks the 2.5 uA} 500 500 0 0 0.2 0.2 {}
T {with 1.62 V on its gate} 500 520 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 1360 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -100 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -100 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 spiceprefix=X model=pfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 0 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=M_clamp L=0.5 W=0.42 nf=1 mult=1 spiceprefix=X model=nfet_g5v0d10v5}
N 1120 -50 1360 -50 {lab=n2}
N 1380 -100 1360 -100 {lab=n2}
N 1360 -100 1360 -50 {lab=n2}
N 1360 -50 1360 0 {lab=n2}
N 1360 0 1380 0 {lab=n2}
N 1420 -160 1420 -130 {lab=vdd5}
N 1420 -160 1720 -160 {lab=vdd5}
N 1720 -160 1720 -130 {lab=vdd5}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l26 lab=vdd5}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l27 lab=vdd5}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l28 lab=vdd5}
N 1420 -70 1420 -50 {lab=outb}
N 1420 -50 1420 -30 {lab=outb}
N 1420 -50 1540 -50 {lab=outb}
N 1540 -50 1660 -50 {lab=outb}
N 1680 -100 1660 -100 {lab=outb}
N 1660 -100 1660 -50 {lab=outb}
N 1660 -50 1660 0 {lab=outb}
N 1660 0 1680 0 {lab=outb}
C {devices/lab_pin.sym} 1540 -50 0 1 {name=l29 lab=outb}
N 1720 -70 1720 -50 {lab=out}
N 1720 -50 1720 -30 {lab=out}
N 1720 -50 1840 -50 {lab=out}
N 1840 -50 2120 -50 {lab=out}
N 2120 -50 2120 -30 {lab=out}
N 2120 -50 2240 -50 {lab=out}
C {devices/lab_pin.sym} 2240 -50 0 1 {name=l30 lab=out}
N 2080 0 2040 0 {lab=nov18}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l31 lab=nov18}
N 1420 30 1420 80 {lab=vss}
N 1420 80 1540 80 {lab=vss}
N 1540 80 1720 80 {lab=vss}
N 1720 30 1720 80 {lab=vss}
N 1720 80 1840 80 {lab=vss}
N 1840 80 2120 80 {lab=vss}
N 2120 30 2120 80 {lab=vss}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l35 lab=vss}
C {devices/capa.sym} 1540 10 0 0 {name=Cw_outb value=10f m=1}
N 1540 -50 1540 -20 {lab=outb}
N 1540 40 1540 80 {lab=vss}
C {devices/capa.sym} 1840 10 0 0 {name=Cw_out value=10f m=1}
N 1840 -50 1840 -20 {lab=out}
N 1840 40 1840 80 {lab=vss}
T {P 4 against N 2 for even edges} 1360 110 0 0 0.2 0.2 {}
T {into the next stage} 1360 130 0 0 0.2 0.2 {}
T {M_clamp minimum width, holds out low} 2040 110 0 0 0.2 0.2 {}
T {before the latch can resolve} 2040 130 0 0 0.2 0.2 {}
