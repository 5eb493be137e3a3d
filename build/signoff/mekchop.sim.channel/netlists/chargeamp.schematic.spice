* chargeamp
.subckt ota vdd vss inp inn op on cmc vbn vbp vcn vcp
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=45.8 ps=57.25
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=45.8 ps=57.25
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05
xm3 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=36.25 pd=274.8 ps=286.25
xm4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=36.25 pd=274.8 ps=286.25
xm5 on vcp foldn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05
xm6 op vcp foldp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05
xm7 on vcn sinkn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
xm8 op vcn sinkp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
xm9 sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
xm10 sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
cw1 foldn vss 20f
cw2 foldp vss 20f
cw3 tail vss 10f
.ends ota

.subckt switch_small a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends switch_small

.subckt cmfb vdd vss op on vcm cmc ph1 ph1b ph2 ph2b vbn
xcc1 op cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcc2 on cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcsa1 topa1 bota1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsa2 topa2 bota2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsa1 op topa1 ph1 ph1b vdd vss switch_small
xsa2 on topa2 ph1 ph1b vdd vss switch_small
xsa3 cmc bota1 ph1 ph1b vdd vss switch_small
xsa4 cmc bota2 ph1 ph1b vdd vss switch_small
xsa5 vcm topa1 ph2 ph2b vdd vss switch_small
xsa6 vcm topa2 ph2 ph2b vdd vss switch_small
xsa7 vbn bota1 ph2 ph2b vdd vss switch_small
xsa8 vbn bota2 ph2 ph2b vdd vss switch_small
xcsb1 topb1 botb1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsb2 topb2 botb2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsb1 op topb1 ph2 ph2b vdd vss switch_small
xsb2 on topb2 ph2 ph2b vdd vss switch_small
xsb3 cmc botb1 ph2 ph2b vdd vss switch_small
xsb4 cmc botb2 ph2 ph2b vdd vss switch_small
xsb5 vcm topb1 ph1 ph1b vdd vss switch_small
xsb6 vcm topb2 ph1 ph1b vdd vss switch_small
xsb7 vbn botb1 ph1 ph1b vdd vss switch_small
xsb8 vbn botb2 ph1 ph1b vdd vss switch_small
cw1 cmc vss 10f
.ends cmfb

.subckt switch_mid a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends switch_mid

.subckt icmfb vdd vss inp inn vcm icm rst rstb vbn vbp vcp
xm1 icm inp taila vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 mir vcm taila vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 icm inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 mir vcm tailb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5 taila vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm6 tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm7 mirs mir vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm8 icms mir vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm9 mir vcp mirs vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm10 icm vcp icms vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs1 vcm icm rst rstb vdd vss switch_mid
cw1 icm vss 20f
.ends icmfb

.subckt chargeamp vdd vss elp eln op on vcm vrefh vrefl rst rstb exc excb ph1 ph1b ph2 ph2b vbn vbp vcn vcp
xota vdd vss elp eln op on cmc vbn vbp vcn vcp ota
xcmfb vdd vss op on vcm cmc ph1 ph1b ph2 ph2b vbn cmfb
xicm vdd vss elp eln vcm icm rst rstb vbn vbp vcp icmfb
xcf op eln sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1 icm elp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xci2 icm eln sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcc1 cdrv elp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcc2 cdrv eln sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xn1 cdrv exc vrefl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1 cdrv exc vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs1 eln op rst rstb vdd vss switch_mid
xs2 vcm elp rst rstb vdd vss switch_mid
xcd on vcm sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
cw1 elp vss 30f
cw2 eln vss 30f
cw3 op vss 20f
cw4 on vss 20f
cw5 cdrv vss 30f
.ends chargeamp
