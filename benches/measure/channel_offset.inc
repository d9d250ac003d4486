* OFFSETS AND CALIBRATION TIME
* Each offset is the mean differential load voltage over 20 PWM periods, as a magnitude.
let vload = v(outp_load) - v(outn_load)
meas tran vdd18_level find v(vdd18) at=235u
meas tran offset_before avg vload from=42.86u to=100u
meas tran offset_after avg vload from=182.86u to=240u
meas tran done_at when v(cal_done) = 0.9 rise=1 td=101u
let offset_untrimmed_mv = 1e3 * abs(offset_before)
let offset_trimmed_mv = 1e3 * abs(offset_after)
let calibration_time_us = 1e6 * (done_at - 101u)
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "calibration_time_us = $&calibration_time_us"

* TRIM CODES REACHED
let code_a = 0
let code_b = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran level_a find v(xdut.ta$bit) at=235u
  meas tran level_b find v(xdut.tb$bit) at=235u
  let code_a = code_a + weight * (level_a gt 0.5 * vdd18_level)
  let code_b = code_b + weight * (level_b gt 0.5 * vdd18_level)
  let weight = weight / 2
end
echo "trim_code_a = $&code_a"
echo "trim_code_b = $&code_b"
