dead-time measure on PWL gates, HS turns on before LS turns off in the second period
* expect: dead_time_min_ns 0 +-0.05
* expect: dead_time_max_ns 14 +-0.05
vhs hs 0 pwl(0n 0 117.02n 0 120.02n 5 500n 5 505n 0 1050n 0 1053n 5 1500n 5 1505n 0)
rhs hs 0 1k
vls ls 0 pwl(0n 5 100n 5 104n 0 518.02n 0 520.02n 5 1100n 5 1104n 0 1518.02n 0 1520.02n 5)
rls ls 0 1k
.tran 0.05n 2100n
.control
run
let dt_hs = v(hs)
let dt_ls = v(ls)
let dt_swing = 5
let dt_from = 50n
let dt_edges = 2
.include $ROOT/benches/measure/dead_time.inc
.endc
.end
