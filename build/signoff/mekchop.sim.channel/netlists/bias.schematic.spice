* bias
.subckt bias vdd vss vbn vbp vcn vcp
xmp1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc1 vbn vcp p1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc2 vbp vcp p2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnc1 vbn vcn n1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2 vbp vbn resistor vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1 resistor vss vss sky130_fd_pr__res_high_po w=1 l=21.6
xmp3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnc3 vcn vcn ncascode vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr2 ncascode vss vss sky130_fd_pr__res_high_po w=1 l=64
xr3 vdd pcascode vss sky130_fd_pr__res_high_po w=1 l=64
xmpc3 vcp vcp pcascode vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn4 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsp kick vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms vdd kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw1 vbn vss 20f
cw2 vbp vss 20f
cw3 vcn vss 20f
cw4 vcp vss 20f
.ends bias
