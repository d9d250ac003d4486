* OVERCURRENT TRIP LEVEL AND RESPONSE
* Set the vectors ocp_current (switch current, A), ocp_trip (trip output),
* ocp_command (HS command at 1.8 V) and ocp_bridge_off (1 while all four gates
* are off), the scalars ocp_level (logic threshold, V), ocp_first_from and
* ocp_first_to (phase 1, s), and the vectors ocp_from, ocp_to and ocp_duty
* (one entry for each response phase) before the include.
* ocp_trip_a is the switch current at the first trip edge, which must fall in
* phase 1. In each response phase the first rising crossing of ocp_trip_a gives
* the lead (to the next fall of the command) and the response (to the start of
* an off state of the bridge that lasts to the end of the phase), so a dead time
* shared by both sides does not count. A phase with no crossing or no lasting
* off state is printed as a miss, and any miss exits with 1.
* Every search is checked on the vectors first, so no measure fails in a good
* run. The off edge is interpolated here because a time passed to meas keeps
* only six digits.
let ocp_points = 0
let ocp_points = length(ocp_current)
let ocp_check = 0
let ocp_check = length(ocp_trip) * length(ocp_command) * length(ocp_bridge_off)
if ocp_points < 3
  echo "ocp_response: no ocp_current vector in plot $curplot"
  quit 1
end
if ocp_check <> ocp_points * ocp_points * ocp_points
  echo "ocp_response: ocp_trip, ocp_command or ocp_bridge_off missing or of another length"
  quit 1
end
let ocp_phases = 0
let ocp_phases = length(ocp_from)
if ocp_phases < 1
  echo "ocp_response: no response phases in ocp_from"
  quit 1
end

* TRIP LEVEL
let ocp_trip_high = ocp_trip gt ocp_level
let ocp_in_first = vecmax(ocp_trip_high * (time ge ocp_first_from) * (time le ocp_first_to))
let ocp_trip_at_start = 0
meas tran ocp_trip_at_start find ocp_trip at=$&ocp_first_from
if ocp_trip_at_start > ocp_level
  echo "ocp_response: the trip output is high at the start of phase 1"
  quit 1
end
if ocp_in_first < 0.5
  echo "ocp_response: no trip within phase 1"
  quit 1
end
let ocp_t_trip = -1
meas tran ocp_t_trip when ocp_trip=$&ocp_level rise=1 td=$&ocp_first_from
let ocp_trip_a = 0
meas tran ocp_trip_a find ocp_current at=$&ocp_t_trip
echo "trip_a = $&ocp_trip_a"

* RESPONSE PHASES
let ocp_command_high = ocp_command gt ocp_level
let ocp_bridge_on = ocp_bridge_off lt 0.5
let ocp_missed = 0
let ocp_worst = -1
let ocp_index = 0
while ocp_index < ocp_phases
  let ocp_number = ocp_index + 2
  let ocp_percent = ocp_duty[ocp_index]
  let ocp_start = ocp_from[ocp_index]
  let ocp_end = ocp_to[ocp_index]
  let ocp_in_phase = (time ge ocp_start) * (time le ocp_end)
  let ocp_last_point = vecmax(time * ocp_in_phase)
  let ocp_current_start = 0
  meas tran ocp_current_start find ocp_current at=$&ocp_start
  let ocp_above = vecmax((ocp_current ge ocp_trip_a) * ocp_in_phase)
  if ocp_current_start >= ocp_trip_a
    let ocp_above = 0
  end
  if ocp_above < 0.5
    echo "phase $&ocp_number ($&ocp_percent% duty): miss, the switch current never crosses trip_a"
    let ocp_missed = ocp_missed + 1
  else
    let ocp_t_cross = -1
    meas tran ocp_t_cross when ocp_current=$&ocp_trip_a rise=1 td=$&ocp_start
    let ocp_command_at_cross = 0
    meas tran ocp_command_at_cross find ocp_command at=$&ocp_t_cross
    let ocp_after_cross = (time gt ocp_t_cross) * ocp_in_phase
    let ocp_falls = vecmax((1 - ocp_command_high) * ocp_after_cross)
    if ocp_command_at_cross < ocp_level
      let ocp_falls = 0
    end
    if ocp_falls < 0.5
      echo "phase $&ocp_number ($&ocp_percent% duty): miss, the HS command is not high at the crossing or never falls after it"
      let ocp_missed = ocp_missed + 1
    else
      let ocp_t_fall = -1
      meas tran ocp_t_fall when ocp_command=$&ocp_level fall=1 td=$&ocp_t_cross

      * on-time, from the end of any earlier on-time in the phase
      let ocp_t_first_fall = -1
      meas tran ocp_t_first_fall when ocp_command=$&ocp_level fall=1 td=$&ocp_start
      let ocp_on_from = ocp_start
      if ocp_t_first_fall < ocp_t_cross
        let ocp_on_from = ocp_t_first_fall
      end
      let ocp_on = 0
      meas tran ocp_on integ ocp_command_high from=$&ocp_on_from to=$&ocp_t_fall

      * start of the off state that lasts to the end of the phase
      let ocp_last_on = vecmax(time * ocp_bridge_on * ocp_in_phase)
      let ocp_lead_ns = 1e9 * (ocp_t_fall - ocp_t_cross)
      let ocp_on_ns = 1e9 * ocp_on
      if ocp_last_on >= ocp_last_point
        echo "phase $&ocp_number ($&ocp_percent% duty): miss, crossing $&ocp_lead_ns ns before the HS command falls, the bridge never stays off"
        let ocp_missed = ocp_missed + 1
      else
        let ocp_t_next = vecmin(time + (time le ocp_last_on))
        let ocp_off_last = vecmax(ocp_bridge_off * (time eq ocp_last_on) - 2 * (time ne ocp_last_on))
        let ocp_off_next = vecmax(ocp_bridge_off * (time eq ocp_t_next) - 2 * (time ne ocp_t_next))
        let ocp_t_off = ocp_last_on + (ocp_t_next - ocp_last_on) * (0.5 - ocp_off_last) / (ocp_off_next - ocp_off_last)
        let ocp_response_ns = 1e9 * (ocp_t_off - ocp_t_cross)
        echo "phase $&ocp_number ($&ocp_percent% duty): crossing $&ocp_lead_ns ns before the HS command falls, on-time $&ocp_on_ns ns, bridge off after $&ocp_response_ns ns"
        echo "lead_ns_$&ocp_number = $&ocp_lead_ns"
        echo "response_ns_$&ocp_number = $&ocp_response_ns"
        if ocp_response_ns > ocp_worst
          let ocp_worst = ocp_response_ns
        end
      end
    end
  end
  let ocp_index = ocp_index + 1
end

if ocp_missed > 0
  echo "ocp_response: $&ocp_missed of $&ocp_phases phases missed"
  quit 1
end
echo "response_ns = $&ocp_worst"
