* input common-mode loop, drives the Ci pair's common node
.subckt icmfb vdd vss inp inn vcm icm rst rstb vbn vbp vcp

* sensing pairs, inputs against vcm
xm1 icmd inp taila vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 17.5 uA near weak inversion
xm2 mird vcm taila vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 icmd inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 mird vcm tailb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tails
xm5 taila vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units, 40 uA, of which 5 uA from the cascode bias; loop tau under 60 ns
xm6 tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS cascodes
* Without them the sensing pairs' own output resistance held the loop near 22 dB. Their gate
* rides a diode on the tails, so the pairs keep the same drain-source voltage as vcm moves them.
xm11 icm vgc icmd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 35 uA, lower density than the pairs
xm12 mir vgc mird vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm13 vgc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=26.1 pd=171.6 ps=193.05 $ one bias unit, 5 uA into each tail
xm14 vgc vgc taila vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense diode, 0.16 to 0.26 V across the pairs
xm15 vgc vgc tailb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascoded mirror load
xm7 mirs mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=6 ad=20.88 as=27.84 pd=125.8 ps=167.73 $ lvt and wide: with regular PMOS the mirror node sat 50 mV over the NMOS cascode sources at ss, -40 C, and the supply line reached 49 dB
xm8 icms mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=6 ad=20.88 as=27.84 pd=125.8 ps=167.73
xm9 mir vcpl mirs vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=6 ad=20.88 as=27.84 pd=125.8 ps=167.73 $ same width, room for icm above vcm
xm10 icm vcpl icms vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=6 ad=20.88 as=27.84 pd=125.8 ps=167.73

* The mirror's own cascode bias, because vcp is set for the OTA's low-density cascodes and
* would leave these mirror sources in triode.
xm16 vcpl vcpl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dense diode, 0.24 to 0.40 V across the mirror sources
xm17 vcpl vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one bias unit

* reset to vcm
xs1 vcm icm rst rstb vdd vss switch_vcm_reset
.ends
