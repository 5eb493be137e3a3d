* charge amplifier: OTA, CMFB, input CM loop, Cf, Ci and cancellation pairs
.subckt chargeamp vdd vss elp eln op on vcm vrefh vrefl rst rstb exc excb ph1 ph1b ph2 ph2b vbn vbp vcn vcp

xota vdd vss elp eln op on cmc vbn vbp vcn vcp ota
xcmfb vdd vss op on vcm cmc ph1 ph1b ph2 ph2b vbn cmfb
xicm vdd vss elp eln vcm icm rst rstb vbn vbp icmfb

* feedback capacitor
xcf op eln sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF sets 200 mV per 100 fF

* input CM pair
xci1 icm elp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF, keeps the icm swing near 0.15 V at the cap corners
xci2 icm eln sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* cancellation pair, driven against the proof mass
xcc1 cdrv elp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 $ 5 pF, matches the sensor's rest capacitance
xcc2 cdrv eln sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xn1 cdrv exc vrefl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.48 as=4.35 pd=27.5 ps=34.4 $ 10 pF settles in a few ns
xp1 cdrv excb vrefl vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=12.9 ps=23.2
xn2 cdrv excb vrefh vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=12.9 ps=23.2
xp2 cdrv exc vrefh vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=6.96 as=7.83 pd=55 ps=62

* reset: Cf shorted, in+ to vcm
xs1 eln op rst rstb vdd vss switch_mid
xs2 vcm elp rst rstb vdd vss switch_mid

* dummy load on on
xcd on vcm sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 $ 0.92 pF, op's series load through Cf

* wire estimate
cw1 elp vss 30f
cw2 eln vss 30f
cw3 op vss 20f
cw4 on vss 20f
cw5 cdrv vss 30f
.ends
