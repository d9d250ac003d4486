* a dummy with every terminal on one net is dropped, a capacitor passes
* expect: devices 1
* expect: line ^C1 out vss 2e-15$
.subckt cell out in vss
X1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=99 pd=800 as=0.29 ps=2.58 w=1 l=8
X2 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
C1 out vss 2e-15
.ends cell
