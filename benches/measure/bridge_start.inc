* TRIANGLE AT BRIDGE START
* Set bs_after, bs_period and bs_level, and the vectors bs_enable (bridge_en),
* bs_tri and bs_vcm before the include. Gives bs_time, when bridge_en first
* rises after bs_after, and bs_mid_error (V), the triangle's mid level over the
* period before that edge less VCM at the edge. A bridge that never starts, or
* starts within a period of bs_after, exits with 1.
let bs_points = 0
let bs_points = length(bs_tri)
let bs_check = 0
let bs_check = length(bs_vcm) * length(bs_enable)
if bs_points < 3
  echo "bridge_start: no bs_tri vector in plot $curplot"
  quit 1
end
if bs_check = 0
  echo "bridge_start: no bs_vcm or bs_enable vector"
  quit 1
end
let bs_time = -1
meas tran bs_time when bs_enable=$&bs_level rise=1 td=$&bs_after
if bs_time < bs_after + bs_period
  echo "bridge_start: bridge_en does not rise a period or more after $&bs_after s"
  quit 1
end
let bs_from = bs_time - bs_period
let bs_high = 0
let bs_low = 0
let bs_mid_ref = 0
meas tran bs_high max bs_tri from=$&bs_from to=$&bs_time
meas tran bs_low min bs_tri from=$&bs_from to=$&bs_time
meas tran bs_mid_ref find bs_vcm at=$&bs_time
let bs_mid_error = 0.5 * (bs_high + bs_low) - bs_mid_ref
