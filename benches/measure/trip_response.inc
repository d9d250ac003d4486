* TRIP LEVEL AND RESPONSE
* Reads rsp_current (switch current, A) and rsp_trip (trip output, V) from the current
* tran plot and the scalars rsp_trip_level (V) and rsp_level (A). Sets rsp_t_trip and
* rsp_current_at_trip at the first rising trip edge, and rsp_t_cross and rsp_response
* (s, negative for a trip ahead of the crossing) from the first rising crossing of
* rsp_level. A missing vector, trip edge or crossing exits with 1.
let rsp_points = 0
let rsp_points = length(rsp_trip)
let rsp_current_points = 0
let rsp_current_points = length(rsp_current)
if rsp_points < 3
  echo "trip_response: no rsp_trip vector in plot $curplot"
  quit 1
end
if rsp_current_points <> rsp_points
  echo "trip_response: rsp_current missing or of another length"
  quit 1
end

* TRIP EDGE
let rsp_t_trip = -1
meas tran rsp_t_trip when rsp_trip=$&rsp_trip_level rise=1
if rsp_t_trip <= 0
  echo "trip_response: trip never rises"
  quit 1
end
let rsp_current_at_trip = 0
meas tran rsp_current_at_trip find rsp_current at=$&rsp_t_trip

* CROSSING OF THE TRIP LEVEL
let rsp_t_cross = -1
meas tran rsp_t_cross when rsp_current=$&rsp_level rise=1
if rsp_t_cross <= 0
  echo "trip_response: the current never rises through $&rsp_level"
  quit 1
end
let rsp_response = rsp_t_trip - rsp_t_cross
