dead-time measure on a HS gate probe that never moves
* expect: fail
vls ls 0 pulse(0 5 100n 2n 2n 400n 1000n)
rls ls 0 1k
.tran 0.05n 2100n
.control
run
let dt_hs = 0 * v(ls)
let dt_ls = v(ls)
let dt_swing = 5
let dt_from = 50n
let dt_edges = 2
.include $ROOT/benches/measure/dead_time.inc
.endc
.end
