dead-time measure on PWL gates, HS to LS 10 ns, LS to HS 20 ns, slowest edge LS turn-off
* expect: dead_time_min_ns 10 +-0.05
* expect: dead_time_max_ns 20 +-0.05
* expect: gate_edge_ns 4.8 +-0.05
vhs hs 0 pwl(0n 0 124.74n 0 127.74n 5 500n 5 502n 0 1124.74n 0 1127.74n 5 1500n 5 1502n 0)
rhs hs 0 1k
vls ls 0 pwl(0n 5 100n 5 106n 0 511.44n 0 513.44n 5 1100n 5 1106n 0 1511.44n 0 1513.44n 5)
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
