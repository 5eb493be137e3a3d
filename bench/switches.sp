Mekchop switch table: on-resistance over 0.54 to 1.26 V, off-leakage at 85 C
.include ../netlist/bias.spice
.include ../netlist/phasegen.spice
.include ../netlist/demod.spice
.include ../netlist/switch.spice

* full-scale swing per output at the cap-low corner
.param swing=0.41

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* gates as the phase generator drives them: an NMOS gate is high at the switch-gate rail, a
* PMOS gate at vdd
vrh vrefh 0 {vrefh}
xbias vdd 0 vbn vbp vcn vcp bias
xrail vdd 0 vrefh vbn vrst tap tap switch_rail
eon_gate on_source 0 vrst 0 1
ron_gate on_source on 50
vonb_gate onb_source 0 0
ronb_gate onb_source onb 50
voff_gate off_source 0 0
roff_gate off_source off 50
voffb_gate offb_source 0 {vdd}
roffb_gate offb_source offb 50

* closed switches, 1 mV across each
vclosed closed 0 0.9

* open switches: each side at vcm + k*swing, k swept over -1, 0, 1
vmid mid 0 {vcm}
vstep_a step_a 0 0
vstep_b step_b 0 0
eopen_a open_a mid step_a 0 {swing}
eopen_b open_b mid step_b 0 {swing}

* demodulator sampler
rclosed_sample closed closed_a_sample 100
vdelta_sample closed delta_sample 1m
rdelta_sample delta_sample closed_b_sample 100
xclosed_sample closed_a_sample closed_b_sample on onb vdd 0 demod_switch
vopen_a_sample open_a open_a_sample 0
vopen_b_sample open_b open_b_sample 0
xopen_sample open_a_sample open_b_sample off offb vdd 0 demod_switch

* Cf reset
rclosed_cf_reset closed closed_a_cf_reset 100
vdelta_cf_reset closed delta_cf_reset 1m
rdelta_cf_reset delta_cf_reset closed_b_cf_reset 100
xclosed_cf_reset closed_a_cf_reset closed_b_cf_reset on onb vdd 0 switch_cf_reset
vopen_a_cf_reset open_a open_a_cf_reset 0
vopen_b_cf_reset open_b open_b_cf_reset 0
xopen_cf_reset open_a_cf_reset open_b_cf_reset off offb vdd 0 switch_cf_reset

* in+ and icm resets
rclosed_vcm_reset closed closed_a_vcm_reset 100
vdelta_vcm_reset closed delta_vcm_reset 1m
rdelta_vcm_reset delta_vcm_reset closed_b_vcm_reset 100
xclosed_vcm_reset closed_a_vcm_reset closed_b_vcm_reset on onb vdd 0 switch_vcm_reset
vopen_a_vcm_reset open_a open_a_vcm_reset 0
vopen_b_vcm_reset open_b open_b_vcm_reset 0
xopen_vcm_reset open_a_vcm_reset open_b_vcm_reset off offb vdd 0 switch_vcm_reset

* CMFB
rclosed_cmfb closed closed_a_cmfb 100
vdelta_cmfb closed delta_cmfb 1m
rdelta_cmfb delta_cmfb closed_b_cmfb 100
xclosed_cmfb closed_a_cmfb closed_b_cmfb on onb vdd 0 switch_small
vopen_a_cmfb open_a open_a_cmfb 0
vopen_b_cmfb open_b open_b_cmfb 0
xopen_cmfb open_a_cmfb open_b_cmfb off offb vdd 0 switch_small

* Keep gmin well below the leakage being measured, it would add 1 pA at 0.9 V. The closed
* switches carry 1 mV, so node voltages are needed to about 1 uV: at the default tolerances the
* readings followed the solution path (1.51 against 0.61 kohm for the same in+ reset).
.option gmin=1e-15 reltol=1e-6 vntol=1e-10 abstol=1e-14

.control
* on-resistance at the corner's own supply and temperature
* 20 mV steps, so the worst point between the table's levels is caught
dc vclosed 0.54 1.2601 0.02
foreach kind sample cf_reset vcm_reset cmfb
  let ron_{$kind} = (v(closed_a_{$kind}) - v(closed_b_{$kind}))/i(vdelta_{$kind})/(-1000)
  let level = ron_{$kind}[0]
  echo "ron_{$kind}_540mv_kohm = $&level"
  let level = ron_{$kind}[9]
  echo "ron_{$kind}_720mv_kohm = $&level"
  let level = ron_{$kind}[18]
  echo "ron_{$kind}_900mv_kohm = $&level"
  let level = ron_{$kind}[27]
  echo "ron_{$kind}_1080mv_kohm = $&level"
  let level = ron_{$kind}[36]
  echo "ron_{$kind}_1260mv_kohm = $&level"
  let level = vecmax(ron_{$kind})
  echo "ron_{$kind}_max_kohm = $&level"
end

* off-leakage at 85 C, low supply
* The sides take every pair of vcm - S, vcm and vcm + S: S or 2S across in both polarities.
* A leakage is the larger of the currents into the two sides.
alterparam vdd=1.62
reset
option temp=85
dc vstep_a -1 1.01 1 vstep_b -1 1.01 1
* the figures are kept in a list, since the vectors are gone after reset
set low = ( )
foreach kind sample cf_reset vcm_reset cmfb
  let leak = max(vecmax(abs(i(vopen_a_{$kind}))), vecmax(abs(i(vopen_b_{$kind}))))*1e12
  echo "ileak_{$kind}_1620mv_pa = $&leak"
  set low = ( $low "$&leak" )
end

* the same at high supply, and the worst of the two
alterparam vdd=1.98
reset
option temp=85
dc vstep_a -1 1.01 1 vstep_b -1 1.01 1
set index = 1
foreach kind sample cf_reset vcm_reset cmfb
  let leak = max(vecmax(abs(i(vopen_a_{$kind}))), vecmax(abs(i(vopen_b_{$kind}))))*1e12
  echo "ileak_{$kind}_1980mv_pa = $&leak"
  let worst = max(leak, $low[$index])
  echo "ileak_{$kind}_pa = $&worst"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
