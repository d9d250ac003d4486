v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -160 -380 0 0 {name=p1 lab=vdd18}
C {devices/iopin.sym} -160 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -160 -340 0 0 {name=p3 lab=pwm}
C {devices/ipin.sym} -160 -320 0 0 {name=p4 lab=en}
C {devices/opin.sym} -160 -300 0 0 {name=p5 lab=hs_on}
C {devices/opin.sym} -160 -280 0 0 {name=p6 lab=ls_on}
T {1.8 V NMOS are drawn in fingers of 0.5 um at most. Wider fingers of the kit model need twice the Newton iterations at ff and -40 C.} 0 -520 0 0 0.3 0.3 {}
T {INPUT BUFFER} -60 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP_pwm_low L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS
for even edges} 210 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MN_pwm_low L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one 0.5 um finger,
light load} 210 128 0 0 0.2 0.2 {}
N 120 -30 120 -60 {lab=vdd18}
N 120 0 140 0 {lab=vdd18}
N 140 0 140 -60 {lab=vdd18}
N 120 150 120 240 {lab=vss}
N 120 120 140 120 {lab=vss}
N 140 120 140 240 {lab=vss}
N 120 30 120 60 {lab=}
N 120 60 120 90 {lab=}
N 80 0 60 0 {lab=}
N 60 0 60 60 {lab=}
N 60 60 60 120 {lab=}
N 60 120 80 120 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=MP_pwm_high L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {twice the NMOS
for even edges} 550 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 120 0 0 {name=MN_pwm_high L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one 0.5 um finger,
light load} 550 128 0 0 0.2 0.2 {}
N 460 -30 460 -60 {lab=vdd18}
N 460 0 480 0 {lab=vdd18}
N 480 0 480 -60 {lab=vdd18}
N 460 150 460 240 {lab=vss}
N 460 120 480 120 {lab=vss}
N 480 120 480 240 {lab=vss}
N 460 30 460 60 {lab=}
N 460 60 460 90 {lab=}
N 420 0 400 0 {lab=}
N 400 0 400 60 {lab=}
N 400 60 400 120 {lab=}
N 400 120 420 120 {lab=}
C {devices/lab_pin.sym} 0 60 0 1 {name=l1 lab=pwm}
N 0 60 60 60 {lab=}
N 120 60 300 60 {lab=}
N 300 60 400 60 {lab=}
C {devices/lab_pin.sym} 300 60 0 0 {name=l2 lab=pwm_low}
N 460 60 640 60 {lab=}
C {devices/lab_pin.sym} 640 60 0 0 {name=l3 lab=pwm_high}
N -60 -60 120 -60 {lab=vdd18}
N 120 -60 140 -60 {lab=vdd18}
N 140 -60 460 -60 {lab=vdd18}
N 460 -60 480 -60 {lab=vdd18}
N 480 -60 660 -60 {lab=vdd18}
C {devices/lab_pin.sym} -60 -60 0 1 {name=l4 lab=vdd18}
N -60 240 120 240 {lab=vss}
N 120 240 140 240 {lab=vss}
N 140 240 460 240 {lab=vss}
N 460 240 480 240 {lab=vss}
N 480 240 660 240 {lab=vss}
C {devices/lab_pin.sym} -60 240 0 1 {name=l5 lab=vss}
T {HS DELAY} 800 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP_hs_charge L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Ron 3 kohm,
small against R} 1070 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=MN_hs_charge L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {two fingers, Ron
near the PMOS} 1070 128 0 0 0.2 0.2 {}
N 980 -30 980 -60 {lab=vdd18}
N 980 0 1000 0 {lab=vdd18}
N 1000 0 1000 -60 {lab=vdd18}
N 980 150 980 240 {lab=vss}
N 980 120 1000 120 {lab=vss}
N 1000 120 1000 240 {lab=vss}
N 980 30 980 60 {lab=}
N 980 60 980 90 {lab=}
N 940 0 920 0 {lab=}
N 920 0 920 60 {lab=}
N 920 60 920 120 {lab=}
N 920 120 940 120 {lab=}
C {devices/lab_pin.sym} 860 60 0 1 {name=l6 lab=pwm_low}
N 860 60 920 60 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 90 0 0 {name=R_hs L=108 model=res_high_po_0p35 spiceprefix=X mult=1}
T {8 um short of R_ls,
the HS driver turns
on 0.8 ns later} 1230 65 0 0 0.2 0.2 {}
N 980 60 1120 60 {lab=hs_charge}
C {devices/lab_wire.sym} 1040 60 0 0 {name=l7 lab=hs_charge}
N 1100 90 1080 90 {lab=vss}
N 1080 90 1080 240 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 160 0 0 {name=C_hs W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {170 fF} 1490 140 0 0 0.2 0.2 {}
N 1120 120 1380 120 {lab=hs_ramp}
N 1380 120 1380 130 {lab=hs_ramp}
C {devices/lab_wire.sym} 1380 120 0 0 {name=l8 lab=hs_ramp}
N 1380 190 1380 240 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 0 0 {name=MP_hs_sense L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long channel, trip
0.45 to 0.52 of VDD18
over corners} 1830 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 120 0 0 {name=MN_hs_sense L=1 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {long channel,
as the PMOS} 1830 128 0 0 0.2 0.2 {}
N 1740 -30 1740 -60 {lab=vdd18}
N 1740 0 1760 0 {lab=vdd18}
N 1760 0 1760 -60 {lab=vdd18}
N 1740 150 1740 240 {lab=vss}
N 1740 120 1760 120 {lab=vss}
N 1760 120 1760 240 {lab=vss}
N 1740 30 1740 60 {lab=}
N 1740 60 1740 90 {lab=}
N 1700 0 1680 0 {lab=}
N 1680 0 1680 60 {lab=}
N 1680 60 1680 120 {lab=}
N 1680 120 1700 120 {lab=}
N 1380 120 1680 120 {lab=hs_ramp}
C {sky130_fd_pr/pfet_01v8.sym} 2020 0 0 0 {name=MP_hs_ready L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restores the
slow edge} 2130 -28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 120 0 0 {name=MN_hs_ready L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one 0.5 um finger,
light load} 2130 128 0 0 0.2 0.2 {}
N 2040 -30 2040 -60 {lab=vdd18}
N 2040 0 2060 0 {lab=vdd18}
N 2060 0 2060 -60 {lab=vdd18}
N 2040 150 2040 240 {lab=vss}
N 2040 120 2060 120 {lab=vss}
N 2060 120 2060 240 {lab=vss}
N 2040 30 2040 60 {lab=}
N 2040 60 2040 90 {lab=}
N 2000 0 1980 0 {lab=}
N 1980 0 1980 60 {lab=}
N 1980 60 1980 120 {lab=}
N 1980 120 2000 120 {lab=}
N 1740 60 1980 60 {lab=hs_sense}
C {devices/lab_wire.sym} 1800 60 0 0 {name=l9 lab=hs_sense}
N 2040 60 2120 60 {lab=hs_ready}
C {devices/lab_pin.sym} 2120 60 0 0 {name=l10 lab=hs_ready}
N 800 -60 980 -60 {lab=vdd18}
N 980 -60 1000 -60 {lab=vdd18}
N 1000 -60 1740 -60 {lab=vdd18}
N 1740 -60 1760 -60 {lab=vdd18}
N 1760 -60 2040 -60 {lab=vdd18}
N 2040 -60 2060 -60 {lab=vdd18}
N 2060 -60 2140 -60 {lab=vdd18}
C {devices/lab_pin.sym} 800 -60 0 1 {name=l11 lab=vdd18}
N 800 240 980 240 {lab=vss}
N 980 240 1000 240 {lab=vss}
N 1000 240 1080 240 {lab=vss}
N 1080 240 1380 240 {lab=vss}
N 1380 240 1740 240 {lab=vss}
N 1740 240 1760 240 {lab=vss}
N 1760 240 2040 240 {lab=vss}
N 2040 240 2060 240 {lab=vss}
N 2060 240 2140 240 {lab=vss}
C {devices/lab_pin.sym} 800 240 0 1 {name=l12 lab=vss}
T {LS DELAY} 800 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 480 0 0 {name=MP_ls_charge L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {Ron 3 kohm,
small against R} 1070 452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MN_ls_charge L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {two fingers, Ron
near the PMOS} 1070 608 0 0 0.2 0.2 {}
N 980 450 980 420 {lab=vdd18}
N 980 480 1000 480 {lab=vdd18}
N 1000 480 1000 420 {lab=vdd18}
N 980 630 980 720 {lab=vss}
N 980 600 1000 600 {lab=vss}
N 1000 600 1000 720 {lab=vss}
N 980 510 980 540 {lab=}
N 980 540 980 570 {lab=}
N 940 480 920 480 {lab=}
N 920 480 920 540 {lab=}
N 920 540 920 600 {lab=}
N 920 600 940 600 {lab=}
C {devices/lab_pin.sym} 860 540 0 1 {name=l13 lab=pwm_high}
N 860 540 920 540 {lab=}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 570 0 0 {name=R_ls L=116 model=res_high_po_0p35 spiceprefix=X mult=1}
T {res_high_po for an RC
spread of 0.74 to 1.35,
RC about 19 ns} 1230 545 0 0 0.2 0.2 {}
N 980 540 1120 540 {lab=ls_charge}
C {devices/lab_wire.sym} 1040 540 0 0 {name=l14 lab=ls_charge}
N 1100 570 1080 570 {lab=vss}
N 1080 570 1080 720 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 640 0 0 {name=C_ls W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {170 fF} 1490 620 0 0 0.2 0.2 {}
N 1120 600 1380 600 {lab=ls_ramp}
N 1380 600 1380 610 {lab=ls_ramp}
C {devices/lab_wire.sym} 1380 600 0 0 {name=l15 lab=ls_ramp}
N 1380 670 1380 720 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 480 0 0 {name=MP_ls_sense L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {long channel, trip
0.45 to 0.52 of VDD18
over corners} 1830 452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 600 0 0 {name=MN_ls_sense L=1 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {long channel,
as the PMOS} 1830 608 0 0 0.2 0.2 {}
N 1740 450 1740 420 {lab=vdd18}
N 1740 480 1760 480 {lab=vdd18}
N 1760 480 1760 420 {lab=vdd18}
N 1740 630 1740 720 {lab=vss}
N 1740 600 1760 600 {lab=vss}
N 1760 600 1760 720 {lab=vss}
N 1740 510 1740 540 {lab=}
N 1740 540 1740 570 {lab=}
N 1700 480 1680 480 {lab=}
N 1680 480 1680 540 {lab=}
N 1680 540 1680 600 {lab=}
N 1680 600 1700 600 {lab=}
N 1380 600 1680 600 {lab=ls_ramp}
C {sky130_fd_pr/pfet_01v8.sym} 2020 480 0 0 {name=MP_ls_ready L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restores the
slow edge} 2130 452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 600 0 0 {name=MN_ls_ready L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {one 0.5 um finger,
light load} 2130 608 0 0 0.2 0.2 {}
N 2040 450 2040 420 {lab=vdd18}
N 2040 480 2060 480 {lab=vdd18}
N 2060 480 2060 420 {lab=vdd18}
N 2040 630 2040 720 {lab=vss}
N 2040 600 2060 600 {lab=vss}
N 2060 600 2060 720 {lab=vss}
N 2040 510 2040 540 {lab=}
N 2040 540 2040 570 {lab=}
N 2000 480 1980 480 {lab=}
N 1980 480 1980 540 {lab=}
N 1980 540 1980 600 {lab=}
N 1980 600 2000 600 {lab=}
N 1740 540 1980 540 {lab=ls_sense}
C {devices/lab_wire.sym} 1800 540 0 0 {name=l16 lab=ls_sense}
N 2040 540 2120 540 {lab=ls_ready}
C {devices/lab_pin.sym} 2120 540 0 0 {name=l17 lab=ls_ready}
N 800 420 980 420 {lab=vdd18}
N 980 420 1000 420 {lab=vdd18}
N 1000 420 1740 420 {lab=vdd18}
N 1740 420 1760 420 {lab=vdd18}
N 1760 420 2040 420 {lab=vdd18}
N 2040 420 2060 420 {lab=vdd18}
N 2060 420 2140 420 {lab=vdd18}
C {devices/lab_pin.sym} 800 420 0 1 {name=l18 lab=vdd18}
N 800 720 980 720 {lab=vss}
N 980 720 1000 720 {lab=vss}
N 1000 720 1080 720 {lab=vss}
N 1080 720 1380 720 {lab=vss}
N 1380 720 1740 720 {lab=vss}
N 1740 720 1760 720 {lab=vss}
N 1760 720 2040 720 {lab=vss}
N 2040 720 2060 720 {lab=vss}
N 2060 720 2140 720 {lab=vss}
C {devices/lab_pin.sym} 800 720 0 1 {name=l19 lab=vss}
T {HS READY GATE AND OUTPUT} -60 870 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MP_hs_gate_pwm_high L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pulls up alone} 210 972 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l20 lab=pwm_high}
N 120 970 120 940 {lab=vdd18}
N 120 1000 140 1000 {lab=vdd18}
N 140 1000 140 940 {lab=vdd18}
N 120 1030 120 1060 {lab=hs_gate}
C {sky130_fd_pr/pfet_01v8.sym} 360 1000 0 0 {name=MP_hs_gate_hs_ready L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pulls up alone} 470 972 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l21 lab=hs_ready}
N 380 970 380 940 {lab=vdd18}
N 380 1000 400 1000 {lab=vdd18}
N 400 1000 400 940 {lab=vdd18}
N 380 1030 380 1060 {lab=hs_gate}
C {sky130_fd_pr/pfet_01v8.sym} 620 1000 0 0 {name=MP_hs_gate_en L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pulls up alone} 730 972 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1000 0 1 {name=l22 lab=en}
N 640 970 640 940 {lab=vdd18}
N 640 1000 660 1000 {lab=vdd18}
N 660 1000 660 940 {lab=vdd18}
N 640 1030 640 1060 {lab=hs_gate}
N 120 1060 380 1060 {lab=hs_gate}
N 380 1060 640 1060 {lab=hs_gate}
C {devices/lab_wire.sym} 380 1060 0 0 {name=l23 lab=hs_gate}
C {sky130_fd_pr/nfet_01v8.sym} 100 1120 0 0 {name=MN_hs_gate_pwm_high L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series,
fall near the rise} 210 1128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1120 0 1 {name=l24 lab=pwm_high}
N 120 1090 120 1060 {lab=hs_gate}
N 120 1120 140 1120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1210 0 0 {name=MN_hs_gate_hs_ready L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series,
fall near the rise} 210 1218 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1210 0 1 {name=l25 lab=hs_ready}
N 120 1180 120 1150 {lab=hs_gate_x1}
C {devices/lab_wire.sym} 120 1180 0 0 {name=l26 lab=hs_gate_x1}
N 120 1210 140 1210 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=MN_hs_gate_en L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series,
fall near the rise} 210 1308 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 1300 0 1 {name=l27 lab=en}
N 120 1270 120 1240 {lab=hs_gate_x2}
C {devices/lab_wire.sym} 120 1270 0 0 {name=l28 lab=hs_gate_x2}
N 120 1300 140 1300 {lab=vss}
N 140 1120 140 1210 {lab=vss}
N 140 1210 140 1300 {lab=vss}
N 140 1300 140 1360 {lab=vss}
N 120 1330 120 1360 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1000 0 0 {name=MP_hs_out L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the
level_shifter
input} 1050 972 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1120 0 0 {name=MN_hs_out L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {two fingers,
half the PMOS} 1050 1128 0 0 0.2 0.2 {}
N 960 970 960 940 {lab=vdd18}
N 960 1000 980 1000 {lab=vdd18}
N 980 1000 980 940 {lab=vdd18}
N 960 1150 960 1360 {lab=vss}
N 960 1120 980 1120 {lab=vss}
N 980 1120 980 1360 {lab=vss}
N 960 1030 960 1060 {lab=}
N 960 1060 960 1090 {lab=}
N 920 1000 900 1000 {lab=}
N 900 1000 900 1060 {lab=}
N 900 1060 900 1120 {lab=}
N 900 1120 920 1120 {lab=}
N 640 1060 900 1060 {lab=hs_gate}
N 960 1060 1140 1060 {lab=hs_on}
C {devices/lab_pin.sym} 1140 1060 0 0 {name=l29 lab=hs_on}
N -60 940 120 940 {lab=vdd18}
N 120 940 140 940 {lab=vdd18}
N 140 940 380 940 {lab=vdd18}
N 380 940 400 940 {lab=vdd18}
N 400 940 640 940 {lab=vdd18}
N 640 940 660 940 {lab=vdd18}
N 660 940 960 940 {lab=vdd18}
N 960 940 980 940 {lab=vdd18}
N 980 940 1160 940 {lab=vdd18}
C {devices/lab_pin.sym} -60 940 0 1 {name=l30 lab=vdd18}
N -60 1360 120 1360 {lab=vss}
N 120 1360 140 1360 {lab=vss}
N 140 1360 960 1360 {lab=vss}
N 960 1360 980 1360 {lab=vss}
N 980 1360 1160 1360 {lab=vss}
C {devices/lab_pin.sym} -60 1360 0 1 {name=l31 lab=vss}
T {LS READY GATE AND OUTPUT} 1240 870 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MP_ls_gate_pwm_low L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pulls up alone} 1510 972 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1000 0 1 {name=l32 lab=pwm_low}
N 1420 970 1420 940 {lab=vdd18}
N 1420 1000 1440 1000 {lab=vdd18}
N 1440 1000 1440 940 {lab=vdd18}
N 1420 1030 1420 1060 {lab=ls_gate}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1000 0 0 {name=MP_ls_gate_ls_ready L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pulls up alone} 1770 972 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1640 1000 0 1 {name=l33 lab=ls_ready}
N 1680 970 1680 940 {lab=vdd18}
N 1680 1000 1700 1000 {lab=vdd18}
N 1700 1000 1700 940 {lab=vdd18}
N 1680 1030 1680 1060 {lab=ls_gate}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1000 0 0 {name=MP_ls_gate_en L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pulls up alone} 2030 972 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1900 1000 0 1 {name=l34 lab=en}
N 1940 970 1940 940 {lab=vdd18}
N 1940 1000 1960 1000 {lab=vdd18}
N 1960 1000 1960 940 {lab=vdd18}
N 1940 1030 1940 1060 {lab=ls_gate}
N 1420 1060 1680 1060 {lab=ls_gate}
N 1680 1060 1940 1060 {lab=ls_gate}
C {devices/lab_wire.sym} 1680 1060 0 0 {name=l35 lab=ls_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=MN_ls_gate_pwm_low L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series,
fall near the rise} 1510 1128 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1120 0 1 {name=l36 lab=pwm_low}
N 1420 1090 1420 1060 {lab=ls_gate}
N 1420 1120 1440 1120 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1210 0 0 {name=MN_ls_gate_ls_ready L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series,
fall near the rise} 1510 1218 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1210 0 1 {name=l37 lab=ls_ready}
N 1420 1180 1420 1150 {lab=ls_gate_x1}
C {devices/lab_wire.sym} 1420 1180 0 0 {name=l38 lab=ls_gate_x1}
N 1420 1210 1440 1210 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MN_ls_gate_en L=0.15 W=1.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
T {three in series,
fall near the rise} 1510 1308 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1380 1300 0 1 {name=l39 lab=en}
N 1420 1270 1420 1240 {lab=ls_gate_x2}
C {devices/lab_wire.sym} 1420 1270 0 0 {name=l40 lab=ls_gate_x2}
N 1420 1300 1440 1300 {lab=vss}
N 1440 1120 1440 1210 {lab=vss}
N 1440 1210 1440 1300 {lab=vss}
N 1440 1300 1440 1360 {lab=vss}
N 1420 1330 1420 1360 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1000 0 0 {name=MP_ls_out L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives the
level_shifter
input} 2350 972 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1120 0 0 {name=MN_ls_out L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {two fingers,
half the PMOS} 2350 1128 0 0 0.2 0.2 {}
N 2260 970 2260 940 {lab=vdd18}
N 2260 1000 2280 1000 {lab=vdd18}
N 2280 1000 2280 940 {lab=vdd18}
N 2260 1150 2260 1360 {lab=vss}
N 2260 1120 2280 1120 {lab=vss}
N 2280 1120 2280 1360 {lab=vss}
N 2260 1030 2260 1060 {lab=}
N 2260 1060 2260 1090 {lab=}
N 2220 1000 2200 1000 {lab=}
N 2200 1000 2200 1060 {lab=}
N 2200 1060 2200 1120 {lab=}
N 2200 1120 2220 1120 {lab=}
N 1940 1060 2200 1060 {lab=ls_gate}
N 2260 1060 2440 1060 {lab=ls_on}
C {devices/lab_pin.sym} 2440 1060 0 0 {name=l41 lab=ls_on}
N 1240 940 1420 940 {lab=vdd18}
N 1420 940 1440 940 {lab=vdd18}
N 1440 940 1680 940 {lab=vdd18}
N 1680 940 1700 940 {lab=vdd18}
N 1700 940 1940 940 {lab=vdd18}
N 1940 940 1960 940 {lab=vdd18}
N 1960 940 2260 940 {lab=vdd18}
N 2260 940 2280 940 {lab=vdd18}
N 2280 940 2460 940 {lab=vdd18}
C {devices/lab_pin.sym} 1240 940 0 1 {name=l42 lab=vdd18}
N 1240 1360 1420 1360 {lab=vss}
N 1420 1360 1440 1360 {lab=vss}
N 1440 1360 2260 1360 {lab=vss}
N 2260 1360 2280 1360 {lab=vss}
N 2280 1360 2460 1360 {lab=vss}
C {devices/lab_pin.sym} 1240 1360 0 1 {name=l43 lab=vss}
