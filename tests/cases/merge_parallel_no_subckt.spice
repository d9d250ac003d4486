* a netlist with no subcircuit is refused
* expect: fail
X1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
