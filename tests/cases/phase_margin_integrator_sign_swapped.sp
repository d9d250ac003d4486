phase margin refuses an integrating loop of the wrong sign
* expect: fail
vinj inj 0 dc 0 ac 1
g1 0 n1 inj 0 1m
c1 n1 0 {1m/(6.283185307*100e3)}
e2 n3 0 n1 0 1
r2 n3 ret 1k
c2 ret 0 {1/(6.283185307*127.3e3*1e3)}
.control
ac dec 100 1 1e9
let loop_gain = -v(ret) / v(inj)
set pm_figure = phase_margin_deg
.include $ROOT/benches/measure/phase_margin.inc
.endc
.end
