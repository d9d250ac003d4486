* half_bridge on-resistance and body-diode drop at 0.25 A

vdd5 vdd5 0 {vdd}
vss vss 0 0

* GATES THROUGH 1 KOHM, HS ON TO START
vgp gp_src 0 0
vgn gn_src 0 0
rgp gp_src gp 1k
rgn gn_src gn 1k

* LOAD CURRENT, DRAWN FROM OUT TO START
* The sense FET drain is tied to its own Kelvin tap, so it carries no current.
iload out 0 0.25
xbridge vdd5 vss gp gn out drain drain half_bridge

.csparam supply_v = {vdd}
.control

* Each op opens a new plot, so each result is kept as a variable.

* HS ON, 0.25 A OUT
op
let drop = (v(vdd5) - v(out)) / 0.25
set ron_hs = "$&drop"

* LS ON, 0.25 A IN
alter vgp dc = $&supply_v
alter vgn dc = $&supply_v
alter iload dc = -0.25
op
let drop = (v(out) - v(vss)) / 0.25
set ron_ls = "$&drop"

* BOTH OFF, EACH BODY DIODE AT 0.25 A
alter vgn dc = 0
op
let drop = v(out) - v(vdd5)
set diode_hs = "$&drop"
alter iload dc = 0.25
op
let ron_hs_ohm = $ron_hs
let ron_ls_ohm = $ron_ls
let diode_hs_v = $diode_hs
let diode_ls_v = v(vss) - v(out)
let diode_v = (diode_hs_v + diode_ls_v) / 2

if ron_hs_ohm <= 0 or ron_ls_ohm <= 0 or diode_hs_v <= 0 or diode_ls_v <= 0
  echo "half_bridge: a switch or diode did not conduct in its direction"
  quit 1
end
echo "ron_hs_ohm = $&ron_hs_ohm"
echo "ron_ls_ohm = $&ron_ls_ohm"
echo "diode_hs_v = $&diode_hs_v"
echo "diode_ls_v = $&diode_ls_v"
echo "diode_v = $&diode_v"
.endc
.end
