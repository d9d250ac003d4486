* EDGE DELAYS
* Reads dly_in and dly_out from the current tran plot and the scalars dly_in_level and
* dly_out_level. Sets dly_rise (first rising input edge to the next rising output edge),
* dly_fall (first falling input edge to the next falling output edge) and dly_worst, in
* seconds. A missing vector or edge exits with 1.
let dly_points = 0
let dly_points = length(dly_out)
let dly_in_points = 0
let dly_in_points = length(dly_in)
if dly_points < 3
  echo "edge_delay: no dly_out vector in plot $curplot"
  quit 1
end
if dly_in_points <> dly_points
  echo "edge_delay: dly_in missing or of another length"
  quit 1
end

* INPUT EDGES
let dly_t_in_rise = -1
let dly_t_in_fall = -1
meas tran dly_t_in_rise when dly_in=$&dly_in_level rise=1
meas tran dly_t_in_fall when dly_in=$&dly_in_level fall=1
if dly_t_in_rise <= 0
  echo "edge_delay: no rising input edge"
  quit 1
end
if dly_t_in_fall <= 0
  echo "edge_delay: no falling input edge"
  quit 1
end

* OUTPUT EDGES AFTER EACH INPUT EDGE
let dly_t_out_rise = -1
let dly_t_out_fall = -1
meas tran dly_t_out_rise when dly_out=$&dly_out_level rise=1 from=$&dly_t_in_rise
meas tran dly_t_out_fall when dly_out=$&dly_out_level fall=1 from=$&dly_t_in_fall
if dly_t_out_rise <= 0
  echo "edge_delay: the output does not rise after the input"
  quit 1
end
if dly_t_out_fall <= 0
  echo "edge_delay: the output does not fall after the input"
  quit 1
end

let dly_rise = dly_t_out_rise - dly_t_in_rise
let dly_fall = dly_t_out_fall - dly_t_in_fall
let dly_worst = dly_rise
if dly_fall > dly_rise
  let dly_worst = dly_fall
end
