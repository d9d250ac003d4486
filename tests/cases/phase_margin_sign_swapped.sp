phase margin refuses a loop gain of the wrong sign
* expect: fail
vinj inj 0 dc 0 ac 1
e1 n1 0 inj 0 1000
r1 n1 n2 1k
c1 n2 0 {1/(6.283185307*1e3*1e3)}
e2 n3 0 n2 0 1
r2 n3 ret 1k
c2 ret 0 {1/(6.283185307*1.5e6*1e3)}
.control
ac dec 100 1 1e10
let loop_gain = -v(ret) / v(inj)
set pm_figure = phase_margin_deg
.include $ROOT/benches/measure/phase_margin.inc
.endc
.end
