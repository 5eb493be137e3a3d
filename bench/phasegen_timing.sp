Mekchop phase generator: reset width, break-before-make gaps, drive skew and sampler timing
.include ../netlist/bias.spice
.include ../netlist/phasegen.spice

* duty is changed by hand for the 45 % and 55 % checks
.param duty=0.5

vsupply supply 0 {vdd}
rsupply supply vdd 1
vrh rh 0 {vrefh}
rrh rh vrefh 100
vrl rl 0 {vrefl}
rrl rl vrefl 100
vclk clk0 0 pulse(0 {vdd} 100n 2n 2n {duty*500n-2n} 500n)
rclk clk0 clk 50

xbias vdd 0 vbn vbp vcn vcp bias
xdut vdd 0 clk vrefh vrefl mass rst rstb exc excb sh shb sl slb ph1 ph1b ph2 ph2b vbn phasegen

* proof mass: pad, bond and the two sensor electrodes on inputs held at vcm
vinputs inputs 0 {vcm}
rpad mass pad 5
cpad mass 0 1p
cbond pad 0 0.5p
csense pad inputs 10p

* cancellation pair's drive, as in the chargeamp cell
xcn cdrv exc vrefl 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcp cdrv exc vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
ccan cdrv inputs 10p

* switch gates and wire
crst rst 0 350f
crstb rstb 0 560f
cexc exc 0 170f
cexcb excb 0 170f
csh sh 0 170f
cshb shb 0 170f
csl sl 0 170f
cslb slb 0 170f
cph1 ph1 0 170f
cph1b ph1b 0 170f
cph2 ph2 0 170f
cph2b ph2b 0 170f

.save v(vdd) v(clk) v(rst) v(exc) v(sh) v(sl) v(mass) v(cdrv)
.tran 0.1n 6.2u

.control
run
meas tran level find v(vdd) at=4u
let mid = level/2

* two consecutive halves from 4 us
meas tran rise1 when v(rst)=$&mid rise=1 td=4u
meas tran rise2 when v(rst)=$&mid rise=2 td=4u
meas tran fall1 when v(rst)=$&mid fall=1 from=$&rise1
meas tran fall2 when v(rst)=$&mid fall=1 from=$&rise2
let width_min = min(fall1 - rise1, fall2 - rise2)*1e9
let width_max = max(fall1 - rise1, fall2 - rise2)*1e9
echo "reset_width_min_ns = $&width_min"
echo "reset_width_max_ns = $&width_max"

* clock edge that starts each half, and the sampler of the ended half opening
let from1 = rise1 - 100n
let from2 = rise2 - 100n
meas tran edge1 when v(clk)=$&mid rise=last from=$&from1 to=$&rise1
meas tran edge2 when v(clk)=$&mid rise=last from=$&from2 to=$&rise2
* sh and sl never overlap, so their sum shows whichever sampler moves
let sampler = v(sh) + v(sl)
meas tran open1 when sampler=$&mid fall=1 from=$&from1
meas tran open2 when sampler=$&mid fall=1 from=$&from2
let open_ns = max(open1 - edge1, open2 - edge2)*1e9
let open_margin_ns = min(rise1 - open1, rise2 - open2)*1e9
echo "sample_open_ns = $&open_ns"
echo "open_before_reset_ns = $&open_margin_ns"

* excitation after the reset opens, and the two drives against each other
meas tran exc1 when v(exc)=$&mid cross=1 from=$&fall1
meas tran exc2 when v(exc)=$&mid cross=1 from=$&fall2
meas tran mass1 when v(mass)=0.9 cross=1 from=$&fall1
meas tran mass2 when v(mass)=0.9 cross=1 from=$&fall2
meas tran cdrv1 when v(cdrv)=0.9 cross=1 from=$&fall1
meas tran cdrv2 when v(cdrv)=0.9 cross=1 from=$&fall2
let gap_min = min(exc1 - fall1, exc2 - fall2)*1e9
let gap_max = max(exc1 - fall1, exc2 - fall2)*1e9
let skew = max(abs(mass1 - cdrv1), abs(mass2 - cdrv2))*1e9
echo "gap_min_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
echo "drive_skew_ns = $&skew"

* sampler of the new half closing
meas tran close1 when sampler=$&mid rise=1 from=$&fall1
meas tran close2 when sampler=$&mid rise=1 from=$&fall2
let close_ns = min(close1 - fall1, close2 - fall2)*1e9
echo "sample_close_after_reset_ns = $&close_ns"
.endc
.end
