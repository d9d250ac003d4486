phase margin refuses a missing loop gain
* expect: fail
vinj inj 0 dc 0 ac 1
r1 inj ret 1k
r2 ret 0 1k
.control
ac dec 100 1 1e10
set pm_figure = phase_margin_deg
.include $ROOT/benches/measure/phase_margin.inc
.endc
.end
