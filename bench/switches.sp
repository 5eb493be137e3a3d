Mekchop switch table: on-resistance over 0.54 to 1.26 V and off-leakage
.include ../netlist/demod.spice
.include ../netlist/switch.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* gates
von_gate on_source 0 {vdd}
ron_gate on_source on 50
vonb_gate onb_source 0 0
ronb_gate onb_source onb 50
voff_gate off_source 0 0
roff_gate off_source off 50
voffb_gate offb_source 0 {vdd}
roffb_gate offb_source offb 50

* closed switches, 1 mV across each
vclosed closed 0 0.9
* open switches, both sides swept
vopen_a open_a 0 0.9
vopen_b open_b 0 0.9

* sample
rclosed_sample closed closed_a_sample 100
vdelta_sample closed delta_sample 1m
rdelta_sample delta_sample closed_b_sample 100
xclosed_sample closed_a_sample closed_b_sample on onb vdd 0 demod_switch
vopen_a_sample open_a open_a_sample 0
vopen_b_sample open_b open_b_sample 0
xopen_sample open_a_sample open_b_sample off offb vdd 0 demod_switch

* reset
rclosed_reset closed closed_a_reset 100
vdelta_reset closed delta_reset 1m
rdelta_reset delta_reset closed_b_reset 100
xclosed_reset closed_a_reset closed_b_reset on onb vdd 0 switch_mid
vopen_a_reset open_a open_a_reset 0
vopen_b_reset open_b open_b_reset 0
xopen_reset open_a_reset open_b_reset off offb vdd 0 switch_mid

* cmfb
rclosed_cmfb closed closed_a_cmfb 100
vdelta_cmfb closed delta_cmfb 1m
rdelta_cmfb delta_cmfb closed_b_cmfb 100
xclosed_cmfb closed_a_cmfb closed_b_cmfb on onb vdd 0 switch_small
vopen_a_cmfb open_a open_a_cmfb 0
vopen_b_cmfb open_b open_b_cmfb 0
xopen_cmfb open_a_cmfb open_b_cmfb off offb vdd 0 switch_small

* Keep gmin well below the leakage being measured, it would add 1 pA at 0.9 V.
.option gmin=1e-15

.control
* 20 mV steps, so the worst point between the table's levels is caught
dc vclosed 0.54 1.2601 0.02
let ron_sample = (v(closed_a_sample) - v(closed_b_sample))/i(vdelta_sample)/(-1000)
let ron_sample_540mv_kohm = ron_sample[0]
echo "ron_sample_540mv_kohm = $&ron_sample_540mv_kohm"
let ron_sample_720mv_kohm = ron_sample[9]
echo "ron_sample_720mv_kohm = $&ron_sample_720mv_kohm"
let ron_sample_900mv_kohm = ron_sample[18]
echo "ron_sample_900mv_kohm = $&ron_sample_900mv_kohm"
let ron_sample_1080mv_kohm = ron_sample[27]
echo "ron_sample_1080mv_kohm = $&ron_sample_1080mv_kohm"
let ron_sample_1260mv_kohm = ron_sample[36]
echo "ron_sample_1260mv_kohm = $&ron_sample_1260mv_kohm"
let ron_sample_max_kohm = vecmax(ron_sample)
echo "ron_sample_max_kohm = $&ron_sample_max_kohm"
let ron_reset = (v(closed_a_reset) - v(closed_b_reset))/i(vdelta_reset)/(-1000)
let ron_reset_540mv_kohm = ron_reset[0]
echo "ron_reset_540mv_kohm = $&ron_reset_540mv_kohm"
let ron_reset_720mv_kohm = ron_reset[9]
echo "ron_reset_720mv_kohm = $&ron_reset_720mv_kohm"
let ron_reset_900mv_kohm = ron_reset[18]
echo "ron_reset_900mv_kohm = $&ron_reset_900mv_kohm"
let ron_reset_1080mv_kohm = ron_reset[27]
echo "ron_reset_1080mv_kohm = $&ron_reset_1080mv_kohm"
let ron_reset_1260mv_kohm = ron_reset[36]
echo "ron_reset_1260mv_kohm = $&ron_reset_1260mv_kohm"
let ron_reset_max_kohm = vecmax(ron_reset)
echo "ron_reset_max_kohm = $&ron_reset_max_kohm"
let ron_cmfb = (v(closed_a_cmfb) - v(closed_b_cmfb))/i(vdelta_cmfb)/(-1000)
let ron_cmfb_540mv_kohm = ron_cmfb[0]
echo "ron_cmfb_540mv_kohm = $&ron_cmfb_540mv_kohm"
let ron_cmfb_720mv_kohm = ron_cmfb[9]
echo "ron_cmfb_720mv_kohm = $&ron_cmfb_720mv_kohm"
let ron_cmfb_900mv_kohm = ron_cmfb[18]
echo "ron_cmfb_900mv_kohm = $&ron_cmfb_900mv_kohm"
let ron_cmfb_1080mv_kohm = ron_cmfb[27]
echo "ron_cmfb_1080mv_kohm = $&ron_cmfb_1080mv_kohm"
let ron_cmfb_1260mv_kohm = ron_cmfb[36]
echo "ron_cmfb_1260mv_kohm = $&ron_cmfb_1260mv_kohm"
let ron_cmfb_max_kohm = vecmax(ron_cmfb)
echo "ron_cmfb_max_kohm = $&ron_cmfb_max_kohm"

* every pair of levels on the two sides
dc vopen_a 0.54 1.2601 0.18 vopen_b 0.54 1.2601 0.18
let leak_sample = max(vecmax(abs(i(vopen_a_sample))), vecmax(abs(i(vopen_b_sample))))*1e12
echo "ileak_sample_pa = $&leak_sample"
let leak_reset = max(vecmax(abs(i(vopen_a_reset))), vecmax(abs(i(vopen_b_reset))))*1e12
echo "ileak_reset_pa = $&leak_reset"
let leak_cmfb = max(vecmax(abs(i(vopen_a_cmfb))), vecmax(abs(i(vopen_b_cmfb))))*1e12
echo "ileak_cmfb_pa = $&leak_cmfb"
.endc
.end
