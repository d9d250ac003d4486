* a device that is already multiplied is refused, so no count is lost
* expect: fail
.subckt cell out in vss
X1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8 m=2
.ends cell
