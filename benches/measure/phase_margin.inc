* PHASE MARGIN FROM LOOP GAIN
* Reads the complex return ratio loop_gain from the current ac plot, positive
* at low frequency for negative feedback, and prints $pm_figure = margin in deg.
* Every downward unity crossing is checked and the smallest margin is printed.
* A missing vector, a sign error or a loop gain with no crossing exits with 1.
unset units
let pm_points = 0
let pm_points = length(loop_gain)
if pm_points < 3
  echo "phase_margin: no loop_gain vector in plot $curplot"
  quit 1
end

let pm_db = db(loop_gain)
let pm_phase = cph(loop_gain) * 180 / pi
let pm_logf = log10(real(frequency))

if pm_db[0] <= 0
  echo "phase_margin: loop gain below unity at the first point"
  quit 1
end
* A type-0 loop starts near 0 deg and a type-1 loop near -90 deg. A loop of
* the wrong sign starts near 180 or +90 deg.
if pm_phase[0] > 45
  echo "phase_margin: loop gain phase at the first point is wrong, check the sign"
  quit 1
end
if pm_phase[0] < -135
  echo "phase_margin: loop gain phase at the first point is wrong, check the sign"
  quit 1
end

* UNITY CROSSINGS
let pm_worst = 1e9
let pm_crossover_hz = 0
let pm_crossings = 0
let pm_index = 1
while pm_index < pm_points
  let pm_previous = pm_index - 1
  if pm_db[pm_previous] >= 0
    if pm_db[pm_index] < 0
      let pm_step = pm_db[pm_previous] / (pm_db[pm_previous] - pm_db[pm_index])
      let pm_phase_cross = pm_phase[pm_previous] + pm_step * (pm_phase[pm_index] - pm_phase[pm_previous])
      let pm_margin = 180 + pm_phase_cross
      while pm_margin > 180
        let pm_margin = pm_margin - 360
      end
      while pm_margin <= -180
        let pm_margin = pm_margin + 360
      end
      let pm_crossings = pm_crossings + 1
      if pm_margin < pm_worst
        let pm_worst = pm_margin
        let pm_crossover_hz = 10^(pm_logf[pm_previous] + pm_step * (pm_logf[pm_index] - pm_logf[pm_previous]))
      end
    end
  end
  let pm_index = pm_index + 1
end

if pm_crossings < 1
  echo "phase_margin: loop gain never falls through unity"
  quit 1
end
echo "$pm_figure = $&pm_worst"
