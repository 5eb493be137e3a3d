* charge amplifier: OTA, CMFB, input CM loop, Cf, Ci and cancellation pairs
.subckt chargeamp vdd vss elp eln op on vcm vrefh vrefl rst rstb exc excb ph1 ph1b ph2 ph2b vbn vbp vcn vcp

xota vdd vss elp eln op on cmc vbn vbp vcn vcp ota
xcmfb vdd vss op on vcm cmc ph1 ph1b ph2 ph2b vbn cmfb
xicm vdd vss elp eln vcm icm rst rstb vbn vbp vcp icmfb

* feedback capacitor
xcf op eln sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF sets 200 mV per 100 fF

* input CM pair
xci1 icm elp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, keeps the icm swing near 0.15 V at the cap corners
xci2 icm eln sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* cancellation pair, driven against the proof mass
xcc1 cdrv elp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, matches the sensor's rest capacitance
xcc2 cdrv eln sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
* The drive is the proof-mass driver's twin, gated by exc one inverter after the mass's gate.
* excb drives nothing here, since the same gate swing cannot turn on a device on the other side.
xn1 cdrv exc vrefl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt because its source sits at vrefl, 100 ohm at ss, 1.62 V, -40 C
xp1 cdrv exc vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 120 ohm, matches the mass driver

* reset: Cf shorted, in+ to vcm
xs1 eln op rst rstb vdd vss switch_cf_reset
xs2 vcm elp rst rstb vdd vss switch_vcm_reset

* dummy load on on
xcd on vcm sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 $ 0.92 pF, op's series load through Cf

* wire estimate
cw1 elp vss 30f
cw2 eln vss 30f
cw3 op vss 20f
cw4 on vss 20f
cw5 cdrv vss 30f
.ends
