* a transistor line cut short is refused
* expect: fail
.subckt cell out in vss
X1 out in vss sky130_fd_pr__nfet_g5v0d10v5
.ends cell
