Mekchop switch-gate rail: level, loop gain and supply rejection
.include ../netlist/bias.spice
.include ../netlist/phasegen.spice

* The open and closed copies run from supplies of their own, each with its own bias, so that
* one ac run gives the loop gain of the first and the supply rejection of the second.

* loop broken at the amplifier's input
* The open copy's input takes its operating point from the closed copy's tap, so it cannot
* settle in a false state, and the test signal rides on it.
vsupply vdd 0 {vdd}
vrh vrefh 0 {vrefh}
xbias vdd 0 vbn vbp vcn vcp bias
xrail vdd 0 vrefh vbn vrst tap sense switch_rail
esense sensedc 0 tapc 0 1
vinject sense sensedc dc 0 ac 1
cgates vrst 0 0.9p

* closed copy
vsupplyc vddc 0 {vdd} ac 1
xbiasc vddc 0 vbnc vbpc vcnc vcpc bias
xclosed vddc 0 vrefh vbnc vclosed tapc tapc switch_rail
cgatesc vclosed 0 0.9p

.control
* at the corner's own supply
op
let rail_v = v(vclosed)
let headroom_mv = 1000*(v(vddc) - v(vclosed))
echo "rail_v = $&rail_v"
echo "headroom_mv = $&headroom_mv"
ac dec 40 100 1g
let loop = -v(tap)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let rejection_db = -db(v(vclosed)/v(vddc))
meas ac rail_loop_db find loop_db at=1e3
meas ac rail_psrr_db find rejection_db at=20e3
* A rail in dropout has no crossover.
if rail_loop_db gt 0
  meas ac rail_ugf_hz when loop_db=0
  meas ac rail_phase find loop_deg when loop_db=0
  let rail_pm = 180 + rail_phase
  echo "rail_pm_deg = $&rail_pm"
else
  echo "rail_in_dropout = 1"
end

* at the low end of the supply range
alterparam vdd=1.62
reset
op
let rail_v_1620mv = v(vclosed)
let headroom_1620mv_mv = 1000*(v(vddc) - v(vclosed))
echo "rail_v_1620mv = $&rail_v_1620mv"
echo "headroom_1620mv_mv = $&headroom_1620mv_mv"
ac dec 40 100 1g
let loop = -v(tap)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let rejection_db = -db(v(vclosed)/v(vddc))
meas ac rail_loop_1620mv_db find loop_db at=1e3
meas ac rail_psrr_1620mv_db find rejection_db at=20e3
if rail_loop_1620mv_db gt 0
  meas ac rail_ugf_1620mv_hz when loop_db=0
  meas ac rail_phase_1620mv find loop_deg when loop_db=0
  let rail_pm_1620mv = 180 + rail_phase_1620mv
  echo "rail_pm_1620mv_deg = $&rail_pm_1620mv"
else
  echo "rail_in_dropout_1620mv = 1"
end

* the 20 mV tone's trough at 1.62 V
alterparam vdd=1.6
reset
op
let headroom_1600mv_mv = 1000*(v(vddc) - v(vclosed))
echo "headroom_1600mv_mv = $&headroom_1600mv_mv"
.endc
.end
