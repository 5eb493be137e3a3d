* charge amplifier: OTA, CMFB, input CM loop, Cf, Ci and cancellation pairs
.subckt chargeamp vdd vss elp eln op on vcm vrefh vrefl rst rstb exc excb ph1 ph1b ph2 ph2b vbn vbp vcn vcp

xota vdd vss elp eln op on cmc vbn vbp vcn vcp ota
xcmfb vdd vss op on vcm cmc ph1 ph1b ph2 ph2b vbn cmfb
xicm vdd vss elp eln vcm icm rst rstb vbn vbp vcp icmfb

* capacitor array: equal 0.5 pF units, the bottom plate (second terminal) on the driven side

* feedback capacitor, two units
xcf1 eln op sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 1 pF sets 200 mV per 100 fF
xcf2 eln op sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* input CM pair, four units each
xci1a elp icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 2 pF, keeps the icm swing near 0.15 V at the cap corners
xci1b elp icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci1c elp icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci1d elp icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci2a eln icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci2b eln icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci2c eln icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci2d eln icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* cancellation pair, ten units each, driven against the proof mass
xcc1a elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 5 pF, matches the sensor's rest capacitance
xcc1b elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1c elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1d elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1e elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1f elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1g elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1h elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1i elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1j elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2a eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2b eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2c eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2d eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2e eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2f eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2g eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2h eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2i eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2j eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* The drive is the proof-mass driver's twin, gated by exc one inverter after the mass's gate.
* excb drives nothing here, since the same gate swing cannot turn on a device on the other side.
xn1 cdrv exc vrefl vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ lvt because its source sits at vrefl, wide as the mass driver's
xp1 cdrv exc vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 120 ohm, matches the mass driver

* reset: Cf shorted, in+ to vcm
xs1 eln op rst rstb vdd vss switch_cf_reset
xs2 vcm elp rst rstb vdd vss switch_vcm_reset

* dummy load on on, two units
xcd1 vcm on sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ op's series load through Cf (0.92 pF) rounded to whole units
xcd2 vcm on sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends
