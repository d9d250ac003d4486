phase margin with two crossings, the worse one first
* expect: phase_margin_deg 45.07 +-1
vinj inj 0 dc 0 ac 1
e1 n1 0 inj 0 -1000
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307*1e3*1e3)}
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 {1/(6.283185307*1.5e6*1e3)}
e3 n5 0 n4 0 1
r3 n5 slow 1k
c3 slow 0 {1/(6.283185307*3e6*1e3)}

* resonant bump, gain 3 and Q 5 at 100 MHz
e4 b1 0 inj 0 -3
l4 b1 b2 {5*1e3/(6.283185307*100e6)}
c4 b2 b3 {1/(6.283185307*100e6*5*1e3)}
r4 b3 0 1k

e5 s1 0 slow 0 1
e6 ret s1 b3 0 1
.control
ac dec 200 1 1e10
let loop_gain = -v(ret) / v(inj)
set pm_figure = phase_margin_deg
.include $ROOT/benches/measure/phase_margin.inc
.endc
.end
