* ENERGY BALANCE OF ONE WINDOW
* Set ew_from, ew_to, ew_period, ew_inductance and ew_capacitance, and the vectors
* ew_p5 and ew_p18 (power delivered by each supply), ew_il_p and ew_il_n (coil
* currents) and ew_vc_p and ew_vc_n (load capacitor voltages) before the include.
* The load's common mode rings for hundreds of us at 34 kHz, and a plain mean of
* the supply power over a window is off by tens of mW while it does. The energy
* that the coils and capacitors gained in the window is taken out of the VDD5
* energy, because only the bridge exchanges energy with them.
* Gives ew_net5 and ew_mean18 (W) and ew_stored (J). A missing vector, a window
* outside the run or one shorter than two periods exits with 1.
let ew_points = 0
let ew_points = length(ew_p5)
let ew_check = 0
let ew_check = length(ew_p18) * length(ew_il_p) * length(ew_il_n) * length(ew_vc_p) * length(ew_vc_n)
if ew_points < 3
  echo "energy_window: no ew_p5 vector in plot $curplot"
  quit 1
end
if ew_check = 0
  echo "energy_window: a coil, capacitor or supply vector is missing"
  quit 1
end
let ew_run_end = time[ew_points - 1]
if ew_from < time[0]
  echo "energy_window: window starts before the run"
  quit 1
end
if ew_to > ew_run_end
  echo "energy_window: window ends after the run"
  quit 1
end
let ew_periods = floor((ew_to - ew_from) / ew_period + 0.5)
if ew_periods < 2
  echo "energy_window: window shorter than two periods"
  quit 1
end
let ew_span = ew_to - ew_from

* SUPPLY ENERGY
let ew_e5 = 0
let ew_e18 = 0
meas tran ew_e5 integ ew_p5 from=$&ew_from to=$&ew_to
meas tran ew_e18 integ ew_p18 from=$&ew_from to=$&ew_to

* STORED ENERGY AT BOTH ENDS
let ew_stored_vector = 0.5 * ew_inductance * (ew_il_p * ew_il_p + ew_il_n * ew_il_n) + 0.5 * ew_capacitance * (ew_vc_p * ew_vc_p + ew_vc_n * ew_vc_n)
let ew_stored_from = 0
let ew_stored_to = 0
meas tran ew_stored_from find ew_stored_vector at=$&ew_from
meas tran ew_stored_to find ew_stored_vector at=$&ew_to
let ew_stored = ew_stored_to - ew_stored_from
let ew_net5 = (ew_e5 - ew_stored) / ew_span
let ew_mean18 = ew_e18 / ew_span

