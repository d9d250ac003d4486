* OVERCURRENT TRIP LEVEL AND RESPONSE
* trip_a is the switch current when trip_a first rises in phase 1. Every later
* phase gives the time from the first crossing of trip_a to all four gates off
* (|Vgs| under 0.7 V), and the lead of that crossing before HS turn-off.
let supply = v(vdd5)
let half_logic = 0.5 * v(vdd18)
let hs_off_a = (supply - v(xside_a.gp)) lt 0.7
let ls_off_a = v(xside_a.gn) lt 0.7
let hs_off_b = (supply - v(xside_b.gp)) lt 0.7
let ls_off_b = v(xside_b.gn) lt 0.7
let bridge_off = hs_off_a * ls_off_a * hs_off_b * ls_off_b
let switch_current = i(vcoil_a)
let trip_level = half_logic[0]

let t_trip = -1
meas tran t_trip when v(trip_a) = $&trip_level rise=1 td=5u
if t_trip <= 0
  echo "ocp_response: trip_a never rises in phase 1"
  quit 1
end
if t_trip > 50u
  echo "ocp_response: no trip within phase 1"
  quit 1
end
let trip_a = 0
meas tran trip_a find switch_current at=$&t_trip
echo "trip_a = $&trip_a"

let worst = -1
let phase_start = vector(6)
let phase_end = vector(6)
let phase_start[0] = 56u
let phase_end[0] = 80u
let index = 1
while index < 6
  let phase_start[index] = 80u + 17u * (index - 1) + 6u
  let phase_end[index] = 80u + 17u * index
  let index = index + 1
end

let index = 0
while index < 6
  let from = phase_start[index]
  let to = phase_end[index]
  let t_cross = -1
  meas tran t_cross when switch_current = $&trip_a rise=1 td=$&from
  if t_cross > from
    if t_cross < to
      let t_off = -1
      meas tran t_off when bridge_off = 0.5 rise=1 td=$&t_cross
      let t_hs_end = -1
      meas tran t_hs_end when v(pwm_a) = $&trip_level fall=1 td=$&t_cross
      if t_off < t_cross
        echo "ocp_response: phase $&index never turned the bridge off"
        quit 1
      end
      let response = 1e9 * (t_off - t_cross)
      let lead = 1e9 * (t_hs_end - t_cross)
      echo "phase $&index: crossing $&lead ns before the HS gate command falls, bridge off after $&response ns"
      if response > worst
        let worst = response
      end
    else
      echo "phase $&index: no crossing of trip_a"
    end
  else
    echo "phase $&index: no crossing of trip_a"
  end
  let index = index + 1
end
if worst < 0
  echo "ocp_response: no phase crossed trip_a"
  quit 1
end
echo "response_ns = $&worst"
