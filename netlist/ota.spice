* folded-cascode fully differential OTA, lvt NMOS input
.subckt ota vdd vss inp inn op on cmc vbn vbp vcn vcp

* input pair
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05 $ 80 uA each near weak inversion, width bought the last 1.5 dB of loop gain at full swing
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05

* tail
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05 $ 16 units, 160 uA

* folded sources
* The PMOS stack has 0.31 V at ff, 1.62 V, 85 C with op at vcm + 0.41 V. Both devices run near
* weak inversion, where saturation needs about five thermal voltages whatever the density, so
* the output branch carries only 20 uA and the bias splits the room for the best gain.
xm3 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=1 nf=80 ad=232 as=234.9 pd=1716 ps=1737.45 $ 10 units, 100 uA, 76 mV of saturation at ff, 85 C
xm4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=1 nf=80 ad=232 as=234.9 pd=1716 ps=1737.45

* PMOS cascodes
xm5 on vcp foldn vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=16 ad=46.4 as=49.3 pd=343.2 ps=364.65 $ 2 units, 20 uA, L=1 for the output resistance near the edge
xm6 op vcp foldp vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=16 ad=46.4 as=49.3 pd=343.2 ps=364.65

* NMOS cascodes
xm7 on vcn sinkn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ 4 units at half current, for room at the low output
xm8 op vcn sinkp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35

* sinks under CMFB control
xm9 sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.18 pd=12.9 ps=19.35 $ 2 units at cmc = vbn, the bias unit's own fingers so the branch current is exact
xm10 sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.18 pd=12.9 ps=19.35
.ends
