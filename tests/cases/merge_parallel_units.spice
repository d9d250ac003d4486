* three parallel units, one drawn the other way round, merge into m=3 with summed junctions
* expect: devices 2
* expect: line ^X1 bit ng vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=1 ad=0.5 as=0.4 pd=3 ps=2 mult=3 m=3$
* expect: line ^X4 bit trim vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58$
.subckt cell bit ng trim vss
X1 bit ng vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.9 pd=5 as=0.3 ps=2 w=1 l=8
X2 vss ng bit vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=2 as=0.3 ps=2 w=1 l=8
X3 bit ng vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2
+ as=0.3 ps=2 w=1 l=8
X4 bit trim vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C1 bit vss 1e-15
.ends cell
