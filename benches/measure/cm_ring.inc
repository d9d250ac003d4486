* COMMON-MODE RING OF THE COILS
* Set cr_from, cr_to and cr_period, and the vectors cr_il_p and cr_il_n (coil
* currents) before the include. Gives cr_amp, half the spread of the per-period
* means of the common-mode coil current over the window (A), so the ripple at
* the switching frequency drops out and the 34 kHz ring stays. A missing vector,
* a window past the run or one shorter than two periods exits with 1.
let cr_points = 0
let cr_points = length(cr_il_p) * length(cr_il_n)
if cr_points = 0
  echo "cm_ring: no coil current vectors"
  quit 1
end
if cr_to > time[length(time) - 1]
  echo "cm_ring: window ends after the run"
  quit 1
end
let cr_periods = floor((cr_to - cr_from) / cr_period + 0.5)
if cr_periods < 2
  echo "cm_ring: window shorter than two periods"
  quit 1
end
let cr_vector = 0.5 * (cr_il_p + cr_il_n)
let cr_high = -1e9
let cr_low = 1e9
let cr_index = 0
while cr_index < cr_periods
  let cr_start = cr_from + cr_index * cr_period
  let cr_stop = cr_start + cr_period
  let cr_mean = 0
  meas tran cr_mean avg cr_vector from=$&cr_start to=$&cr_stop
  if cr_mean > cr_high
    let cr_high = cr_mean
  end
  if cr_mean < cr_low
    let cr_low = cr_mean
  end
  let cr_index = cr_index + 1
end
let cr_amp = 0.5 * (cr_high - cr_low)
