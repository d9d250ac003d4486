denbtl recorded run: VDD18 rising 20 us after VDD5

.include $ROOT/benches/harness/channel.inc
.include $ROOT/spice/cal_ctrl_cosim.spice

* SUPPLIES
* VDD5 ramps from 0 V in 5 us and VDD18 from 20 us to 21 us. The harness
* supplies are DC, so both are altered into ramps before the run. The clock
* keeps running at the pins throughout, which is the harder case for the level
* shifters.
.param ramp5={vdd} ramp18={vdd_logic}
.csparam ramp5={vdd}
.csparam ramp18={vdd_logic}

* SEQUENCE
* Reset is held until 25 us with cal_en low, so bridge_en stays low to the end.
vrst rst_src 0 pwl(0 0 25u 0 25.002u {vdd_logic})
vcal cal_src 0 0

* LOAD CAPACITORS FROM 0 V
* With VDD5 absent the load capacitors are discharged, so this .ic replaces the
* harness start at VDD5/2.
.ic v(outp_load)=0 v(outn_load)=0

* INPUT, 1.5 V COMMON MODE, NO SIGNAL
vcm_in cm_in 0 1.5
vinp inp_src cm_in 0
vinn inn_src cm_in 0

.save i(vdd5) v(vdd5) v(vdd18)
+ v(xdut.xside_a.gp) v(xdut.xside_a.gn) v(xdut.xside_b.gp) v(xdut.xside_b.gn)
.control
alter @vdd5[pwl] = [ 0 0 5u $&ramp5 ]
alter @vdd18[pwl] = [ 0 0 20u 0 21u $&ramp18 ]
tran 5n 40u 0 50n uic
write vdd18_late.raw

* SUPPLY RAMPS
let vdd5_end = 0
let vdd18_absent = 1
let vdd18_end = 0
meas tran vdd5_end find v(vdd5) at=10u
meas tran vdd18_absent max v(vdd18) from=0 to=20u
meas tran vdd18_end find v(vdd18) at=30u
if vdd5_end < 0.9 * ramp5
  echo "vdd18_late: VDD5 did not ramp"
  quit 1
end
if vdd18_absent > 0.01
  echo "vdd18_late: VDD18 was present before 20 us"
  quit 1
end
if vdd18_end < 0.9 * ramp18
  echo "vdd18_late: VDD18 did not ramp"
  quit 1
end

* GATE DRIVE WHILE VDD18 IS ABSENT
let vgs_hs_a = v(vdd5) - v(xdut.xside_a.gp)
let vgs_hs_b = v(vdd5) - v(xdut.xside_b.gp)
let vgs_ls_a = v(xdut.xside_a.gn)
let vgs_ls_b = v(xdut.xside_b.gn)
let hs_a_max_v = 1e3
let hs_b_max_v = 1e3
let ls_a_max_v = 1e3
let ls_b_max_v = 1e3
meas tran hs_a_max_v max vgs_hs_a from=0 to=20u
meas tran hs_b_max_v max vgs_hs_b from=0 to=20u
meas tran ls_a_max_v max vgs_ls_a from=0 to=20u
meas tran ls_b_max_v max vgs_ls_b from=0 to=20u
echo "hs_a_max_v = $&hs_a_max_v"
echo "hs_b_max_v = $&hs_b_max_v"
echo "ls_a_max_v = $&ls_a_max_v"
echo "ls_b_max_v = $&ls_b_max_v"

* GATE DRIVE THROUGH THE VDD18 RAMP AND RESET RELEASE
let gate_later_max_v = 0
foreach gate vgs_hs_a vgs_hs_b vgs_ls_a vgs_ls_b
  let level = 1e3
  meas tran level max $gate from=20u to=40u
  if level > gate_later_max_v
    let gate_later_max_v = level
  end
end
echo "gate_later_max_v = $&gate_later_max_v"

* VDD5 CURRENT
let supply_low = 1e3
let supply_absent = 1e3
meas tran supply_low min i(vdd5) from=0 to=20u
meas tran supply_absent avg i(vdd5) from=15u to=20u
let supply_peak_ma = -1e3 * supply_low
let supply_absent_ma = -1e3 * supply_absent
echo "supply_peak_ma = $&supply_peak_ma"
echo "supply_absent_ma = $&supply_absent_ma"

rusage traniter accept trantime

* CRITERIA
let gate_absent_max_v = hs_a_max_v
foreach gate hs_b_max_v ls_a_max_v ls_b_max_v
  if $gate > gate_absent_max_v
    let gate_absent_max_v = $gate
  end
end
if gate_absent_max_v > 0.7
  echo "vdd18_late: a switch turned on while VDD18 was absent"
  quit 1
end
if gate_later_max_v > 0.7
  echo "vdd18_late: a switch turned on as VDD18 rose"
  quit 1
end
.endc
.end
