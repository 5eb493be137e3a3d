Mekchop switch-gate rail: level, loop gain and supply rejection
.include ../netlist/bias.spice
.include ../netlist/phasegen.spice
.param inject=1

vsupply vdd 0 dc {vdd} ac {1-inject}
vrh vrefh 0 {vrefh}
xbias vdd 0 vbn vbp vcn vcp bias

* The loop opens between the divider's tap and the amplifier's input: the inductor carries
* the operating point, the capacitor the test signal.
xrail vdd 0 vrefh vbn vrst tap sense switch_rail
lbreak tap sense 1g
cinject drive sense 1
vinject drive 0 dc 0 ac {inject}

* the gates that the rail drives
cgates vrst 0 0.9p

* a closed copy for the supply rejection
xclosed vdd 0 vrefh vbn vclosed tapc tapc switch_rail
cgatesc vclosed 0 0.9p

.control
op
let rail_v = v(vrst)
let headroom_mv = 1000*(v(vdd) - v(vrst))
echo "rail_v = $&rail_v"
echo "headroom_mv = $&headroom_mv"
ac dec 40 100 1g
let loop = -v(tap)/v(sense)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac rail_loop_db find loop_db at=1e3
* At low supply the pass device is fully on and the loop has no gain to lose.
if rail_loop_db gt 0
  meas ac rail_ugf_hz when loop_db=0
  meas ac rail_phase find loop_deg when loop_db=0
  let rail_pm = 180 + rail_phase
  echo "rail_pm_deg = $&rail_pm"
else
  echo "rail_in_dropout = 1"
end
alterparam inject=0
reset
ac lin 1 20k 20k
let rail_psrr = -db(v(vclosed)/v(vdd))
echo "rail_psrr_db = $&rail_psrr"
.endc
.end
