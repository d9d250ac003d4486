* INPUT THRESHOLDS ON A RAMP
* Reads thr_in (input difference, V) and thr_out (output, V) from the current tran plot
* and the scalar thr_level. Sets thr_up and thr_down, the input at the first rising and
* the first falling crossing of thr_level. A missing vector or crossing exits with 1.
let thr_points = 0
let thr_points = length(thr_out)
let thr_in_points = 0
let thr_in_points = length(thr_in)
if thr_points < 3
  echo "thresholds: no thr_out vector in plot $curplot"
  quit 1
end
if thr_in_points <> thr_points
  echo "thresholds: thr_in missing or of another length"
  quit 1
end

* CROSSING TIMES
let thr_t_up = -1
let thr_t_down = -1
meas tran thr_t_up when thr_out=$&thr_level rise=1
meas tran thr_t_down when thr_out=$&thr_level fall=1
if thr_t_up <= 0
  echo "thresholds: the output never rises through $&thr_level"
  quit 1
end
if thr_t_down <= 0
  echo "thresholds: the output never falls through $&thr_level"
  quit 1
end

* INPUT AT EACH CROSSING
let thr_up = 0
let thr_down = 0
meas tran thr_up find thr_in at=$&thr_t_up
meas tran thr_down find thr_in at=$&thr_t_down
