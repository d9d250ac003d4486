* TRIM STEP AND RANGE
* Reads trim_codes and trim_trips (the input difference at which the output switches,
* V, one per code) and prints the offset change against code 64 in mV, signed so that
* a rising code raises the effective input. Codes 0, 62, 64, 66 and 127 must be there.
let trim_count = 0
let trim_count = length(trim_codes)
let trim_trip_count = 0
let trim_trip_count = length(trim_trips)
if trim_count < 5
  echo "trim_summary: too few codes"
  quit 1
end
if trim_trip_count <> trim_count
  echo "trim_summary: trim_trips missing or of another length"
  quit 1
end

* FIND THE CODES
let trim_at_0 = -1
let trim_at_62 = -1
let trim_at_64 = -1
let trim_at_66 = -1
let trim_at_127 = -1
let trim_index = 0
while trim_index < trim_count
  if trim_codes[trim_index] = 0
    let trim_at_0 = trim_index
  end
  if trim_codes[trim_index] = 62
    let trim_at_62 = trim_index
  end
  if trim_codes[trim_index] = 64
    let trim_at_64 = trim_index
  end
  if trim_codes[trim_index] = 66
    let trim_at_66 = trim_index
  end
  if trim_codes[trim_index] = 127
    let trim_at_127 = trim_index
  end
  let trim_index = trim_index + 1
end
if trim_at_0 < 0 or trim_at_62 < 0 or trim_at_64 < 0 or trim_at_66 < 0 or trim_at_127 < 0
  echo "trim_summary: codes 0, 62, 64, 66 and 127 are all needed"
  quit 1
end

* OFFSETS AGAINST CODE 64
let trim_zero = trim_trips[trim_at_64]
let trim_step_mv = 1000 * (trim_trips[trim_at_62] - trim_trips[trim_at_66]) / 4
let trim_range_low_mv = 1000 * (trim_zero - trim_trips[trim_at_0])
let trim_range_high_mv = 1000 * (trim_zero - trim_trips[trim_at_127])
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_low_mv = $&trim_range_low_mv"
echo "trim_range_high_mv = $&trim_range_high_mv"
