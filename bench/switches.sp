sampling switch on-resistance and off-leakage
.include ../netlist/demod.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* closed switch, 1 mV across
von_gate on_source 0 {vdd}
ron_gate on_source on 50
vonb_gate onb_source 0 0
ronb_gate onb_source onb 50
vclosed_a closed_a_source 0 0.9
rclosed_a closed_a_source closed_a 100
vdelta closed_a_source closed_b_source 1m
rclosed_b closed_b_source closed_b 100
xclosed closed_a closed_b on onb vdd 0 demod_switch

* open switch
voff_gate off_source 0 0
roff_gate off_source off 50
voffb_gate offb_source 0 {vdd}
roffb_gate offb_source offb 50
vopen_a open_a_source 0 0.9
ropen_a open_a_source open_a 100
vopen_b open_b_source 0 0.9
ropen_b open_b_source open_b 100
xopen open_a open_b off offb vdd 0 demod_switch

* Keep gmin well below the leakage being measured, it would add 1 pA at 0.9 V.
.option gmin=1e-15

.control
* 20 mV steps, so the worst point between the table's levels is caught
dc vclosed_a 0.54 1.2601 0.02
let ron_kohm = (v(closed_a) - v(closed_b))/i(vdelta)/(-1000)
let ron_540mv_kohm = ron_kohm[0]
let ron_720mv_kohm = ron_kohm[9]
let ron_900mv_kohm = ron_kohm[18]
let ron_1080mv_kohm = ron_kohm[27]
let ron_1260mv_kohm = ron_kohm[36]
let ron_max_kohm = vecmax(ron_kohm)
echo "ron_540mv_kohm = $&ron_540mv_kohm"
echo "ron_720mv_kohm = $&ron_720mv_kohm"
echo "ron_900mv_kohm = $&ron_900mv_kohm"
echo "ron_1080mv_kohm = $&ron_1080mv_kohm"
echo "ron_1260mv_kohm = $&ron_1260mv_kohm"
echo "ron_max_kohm = $&ron_max_kohm"

* every pair of levels on the two sides
dc vopen_a 0.54 1.2601 0.18 vopen_b 0.54 1.2601 0.18
let leak_a_pa = vecmax(abs(i(vopen_a)))*1e12
let leak_b_pa = vecmax(abs(i(vopen_b)))*1e12
let ileak_pa = max(leak_a_pa, leak_b_pa)
echo "ileak_pa = $&ileak_pa"
.endc
.end
