* TRIANGLE LEVELS
* Reads tri_wave and vcm_wave from the current transient plot, and the vectors
* level_period, level_release (hold release) and level_settled (start of the
* steady window). Prints hold_error_mv, amplitude_vpp, mid_error_mv and
* start_error_pct. A missing vector, a window past the end of the run or a
* flat wave exits with 1.
unset units
let level_points = 0
let level_points = length(tri_wave)
let level_reference = 0
let level_reference = length(vcm_wave)
if level_points < 3
  echo "triangle_levels: no tri_wave vector in plot $curplot"
  quit 1
end
if level_reference < 3
  echo "triangle_levels: no vcm_wave vector in plot $curplot"
  quit 1
end
let level_difference = tri_wave - vcm_wave

* WINDOWS
let level_hold_start = level_release - level_period
let level_hold_end = level_release - 10e-9
let level_first_end = level_release + level_period
let level_steady_end = level_settled + 4 * level_period
let level_run_end = time[level_points - 1]
if level_hold_start < 0
  echo "triangle_levels: hold window starts before the run"
  quit 1
end
if level_steady_end > level_run_end
  echo "triangle_levels: steady window ends after the run"
  quit 1
end

* HOLD LEVEL
meas tran level_hold avg level_difference from=$&level_hold_start to=$&level_hold_end
let hold_error_mv = 1000 * level_hold

* STEADY AMPLITUDE AND MID LEVEL
meas tran level_max max tri_wave from=$&level_settled to=$&level_steady_end
meas tran level_min min tri_wave from=$&level_settled to=$&level_steady_end
let amplitude_vpp = level_max - level_min
if amplitude_vpp < 0.1
  echo "triangle_levels: no triangle in the steady window"
  quit 1
end
meas tran level_mid avg level_difference from=$&level_settled to=$&level_steady_end
let mid_error_mv = 1000 * level_mid

* FIRST PERIOD AFTER RELEASE
meas tran level_first_max max level_difference from=$&level_release to=$&level_first_end
meas tran level_first_min min level_difference from=$&level_release to=$&level_first_end
let start_error_pct = 100 * abs(level_first_max + level_first_min) / 2 / amplitude_vpp

echo "hold_error_mv = $&hold_error_mv"
echo "amplitude_vpp = $&amplitude_vpp"
echo "mid_error_mv = $&mid_error_mv"
echo "start_error_pct = $&start_error_pct"
