Mekchop phase generator: reset width, break-before-make gaps, drive skew, sampler and CMFB phase timing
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
xcn cdrv exc vrefl 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xcp cdrv exc vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
ccan cdrv inputs 10p

* switch gates and wire
crst rst 0 930f
crstb rstb 0 1.3p
cexc exc 0 170f
cexcb excb 0 170f
csh sh 0 280f
cshb shb 0 170f
csl sl 0 280f
cslb slb 0 170f
cph1 ph1 0 520f
cph1b ph1b 0 250f
cph2 ph2 0 520f
cph2b ph2b 0 250f

.save v(vdd) v(clk) v(rst) v(rstb) v(exc) v(sh) v(sl) v(mass) v(cdrv) v(ph1) v(ph1b) v(ph2) v(ph2b)
+ v(xdut.vrst)
.tran 0.1n 9.5u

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

* gate levels: NMOS gates at the rail, PMOS gates at vdd
let at = fall1 - 20n
meas tran rst_high_v find v(rst) at=$&at
let at = fall1 + 200n
meas tran rstb_high_v find v(rstb) at=$&at
let at = rise1 - 10n
meas tran rail_v find v(xdut.vrst) at=$&at
meas tran rail_min_v min v(xdut.vrst) from=4u to=9u
let rail_dip_mv = 1000*(rail_v - rail_min_v)
echo "rail_dip_mv = $&rail_dip_mv"
* what is left of the reset's dip when the reset opens
let at = fall1 - 1n
meas tran rail_release_v find v(xdut.vrst) at=$&at
let rail_release_mv = 1000*(rail_v - rail_release_v)
echo "rail_release_mv = $&rail_release_mv"

* CMFB phases over two periods from the reset of a half H
* ph1 serves every half H and ph2 every half L, so the pattern reads 1212.
let at = rise1 + 500n
meas tran exc_first find v(exc) at=$&at
if exc_first gt mid
  let starth = rise1
else
  let starth = rise2
end
let ph_sum = v(ph1) + v(ph2)
let ph_both = (ph_sum - abs(v(ph1) - v(ph2)))/2
let to = starth + 4u
meas tran overlap_v max ph_both from=$&starth to=$&to
let overlap_mv = 1000*overlap_v
echo "cmfb_overlap_mv = $&overlap_mv"
let phase_pattern = 0
let half = 0
while half < 4
  let at = starth + 500n + half*1u
  meas tran one find v(ph1) at=$&at
  meas tran two find v(ph2) at=$&at
  let digit = 1*(one gt mid)*(two lt mid) + 2*(two gt mid)*(one lt mid)
  let phase_pattern = 10*phase_pattern + digit
  let half = half + 1
end
echo "cmfb_phase_pattern = $&phase_pattern"

* each CMFB phase against its sampler: open after the clock edge, close after the reset opens
let from3 = starth - 100n
meas tran edge3 when v(clk)=$&mid rise=last from=$&from3 to=$&starth
meas tran phopen when ph_sum=$&mid fall=1 from=$&from3
meas tran fall3 when v(rst)=$&mid fall=1 from=$&starth
meas tran phclose when ph_sum=$&mid rise=1 from=$&fall3
meas tran sclose when sampler=$&mid rise=1 from=$&fall3
let ph_open_ns = (phopen - edge3)*1e9
let ph_open_margin_ns = (starth - phopen)*1e9
let ph_close_ns = (phclose - fall3)*1e9
let ph_close_skew_ns = (phclose - sclose)*1e9
echo "cmfb_open_ns = $&ph_open_ns"
echo "cmfb_open_before_reset_ns = $&ph_open_margin_ns"
echo "cmfb_close_after_reset_ns = $&ph_close_ns"
echo "cmfb_close_after_sampler_ns = $&ph_close_skew_ns"

* complements: the two gates of a CMFB switch cross within a few ns of each other
let phb_sum = v(ph1b) + v(ph2b)
meas tran phbclose when phb_sum=$&level*1.5 fall=1 from=$&fall3
meas tran phbopen when phb_sum=$&level*1.5 rise=1 from=$&from3
let ph_complement_skew_ns = max(abs(phbclose - phclose), abs(phbopen - phopen))*1e9
echo "cmfb_complement_skew_ns = $&ph_complement_skew_ns"
.endc
.end
