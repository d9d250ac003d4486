* Set dt_hs (HS source-gate voltage), dt_ls (LS gate voltage), dt_swing, dt_from and
* dt_edges (turn-offs of each switch to measure after dt_from) before the include.
* A switch is off while its gate drive is under 0.7 V. The search walks the switches in
* turn, and starts each turn-off search once the switch has reached 90% of the swing, so
* a Miller bump on the gate that is off, or a dip just after turn-on, is not taken for
* an edge. A missing edge ends the run with status 1, because a failed meas keeps its
* old value. An entering switch that is already on gives an empty interval, printed as 0.
if dt_edges < 1
  echo "dead-time measure: no edges asked for"
  quit 1
end
let dt_missing = 0
let dt_edge_worst = 0
let dt_min = 1e9
let dt_max = -1e9
let dt_low = 0.1 * dt_swing
let dt_high = 0.9 * dt_swing
let dt_cursor = dt_from

* START WITH THE SWITCH THAT IS ON
let dt_level = -1
meas tran dt_level find dt_hs at=$&dt_from
let dt_hs_leaves = 0
if dt_level >= 0.7
  let dt_hs_leaves = 1
end

let dt_turn = 0
while dt_turn < 2 * dt_edges
  let dt_off = -1
  let dt_on = -1
  let dt_level = 0
  let dt_start = -1
  let dt_end = -1
  let dt_rise_start = -1
  let dt_rise_end = -1

  * LEAVING SWITCH OFF, ENTERING SWITCH ON
  if dt_hs_leaves = 1
    meas tran dt_off when dt_hs=0.7 fall=1 td=$&dt_cursor
    if dt_off > 0
      meas tran dt_start when dt_hs=$&dt_high fall=1 td=$&dt_cursor
      meas tran dt_end when dt_hs=$&dt_low fall=1 td=$&dt_start
      meas tran dt_level find dt_ls at=$&dt_off
      meas tran dt_rise_start when dt_ls=$&dt_low rise=1 td=$&dt_cursor
      meas tran dt_on when dt_ls=0.7 rise=1 td=$&dt_off
      if dt_rise_start > 0
        meas tran dt_rise_end when dt_ls=$&dt_high rise=1 td=$&dt_rise_start
      end
    end
  else
    meas tran dt_off when dt_ls=0.7 fall=1 td=$&dt_cursor
    if dt_off > 0
      meas tran dt_start when dt_ls=$&dt_high fall=1 td=$&dt_cursor
      meas tran dt_end when dt_ls=$&dt_low fall=1 td=$&dt_start
      meas tran dt_level find dt_hs at=$&dt_off
      meas tran dt_rise_start when dt_hs=$&dt_low rise=1 td=$&dt_cursor
      meas tran dt_on when dt_hs=0.7 rise=1 td=$&dt_off
      if dt_rise_start > 0
        meas tran dt_rise_end when dt_hs=$&dt_high rise=1 td=$&dt_rise_start
      end
    end
  end

  * BOTH-OFF INTERVAL
  if dt_off > 0 and dt_level >= 0.7
    let dt_on = dt_off
  end
  if dt_on > 0 and dt_rise_end > 0
    let dt_ns = (dt_on - dt_off) * 1e9
    echo "dead_time_ns = $&dt_ns"
    if dt_ns < dt_min
      let dt_min = dt_ns
    end
    if dt_ns > dt_max
      let dt_max = dt_ns
    end
    let dt_cursor = dt_rise_end
  else
    let dt_missing = dt_missing + 1
    let dt_turn = 2 * dt_edges
  end

  * GATE EDGES, 10 TO 90 PERCENT
  if dt_end > 0 and dt_start > 0 and dt_rise_end > 0 and dt_rise_start > 0
    let dt_edge = (dt_end - dt_start) * 1e9
    if dt_edge > dt_edge_worst
      let dt_edge_worst = dt_edge
    end
    let dt_edge = (dt_rise_end - dt_rise_start) * 1e9
    if dt_edge > dt_edge_worst
      let dt_edge_worst = dt_edge
    end
  else
    let dt_missing = dt_missing + 1
  end

  let dt_hs_leaves = 1 - dt_hs_leaves
  let dt_turn = dt_turn + 1
end

if dt_missing > 0
  echo "dead-time measure: $&dt_missing edges missing"
  quit 1
end
echo "dead_time_min_ns = $&dt_min"
echo "dead_time_max_ns = $&dt_max"
echo "gate_edge_ns = $&dt_edge_worst"
