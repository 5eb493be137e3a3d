* folded-cascode fully differential OTA, lvt NMOS input
.subckt ota vdd vss inp inn op on cmc vbn vbp vcn vcp

* input pair
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=45.8 ps=57.25 $ 80 uA each in moderate inversion, gm near 1.7 mS
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=45.8 ps=57.25

* tail
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05 $ 16 units, 160 uA

* folded sources
xm3 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=36.25 pd=274.8 ps=286.25 $ 12 units, 120 uA, 0.2 V to vdd
xm4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=36.25 pd=274.8 ps=286.25

* PMOS cascodes
xm5 on vcp foldn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05 $ 4 units, 40 uA
xm6 op vcp foldp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05

* NMOS cascodes
xm7 on vcn sinkn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ 4 units
xm8 op vcn sinkp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35

* sinks under CMFB control
xm9 sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ 4 units at cmc = vbn
xm10 sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
.ends
