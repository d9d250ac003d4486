dead-time measure on PWL gates, HS to LS 20 ns, LS to HS 10 ns, slowest edge HS turn-on
* expect: dead_time_min_ns 10 +-0.05
* expect: dead_time_max_ns 20 +-0.05
* expect: gate_edge_ns 4.8 +-0.05
vhs hs 0 pwl(0n 0 110.88n 0 116.88n 5 500n 5 502n 0 1110.88n 0 1116.88n 5 1500n 5 1502n 0)
rhs hs 0 1k
vls ls 0 pwl(0n 5 100n 5 102n 0 521.3n 0 524.3n 5 1100n 5 1102n 0 1521.3n 0 1524.3n 5)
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
