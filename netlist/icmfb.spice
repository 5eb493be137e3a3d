* input common-mode loop, drives the Ci pair's common node
.subckt icmfb vdd vss inp inn vcm icm rst rstb vbn vbp vcp

* sensing pairs, inputs against vcm
xm1 icm inp taila vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 15 uA near weak inversion, L=1 for output resistance
xm2 mir vcm taila vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 icm inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 mir vcm tailb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tails
xm5 taila vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 3 units, 30 uA, loop tau under 70 ns at ss, -40 C
xm6 tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* cascoded mirror load
* Without the cascodes vdd moved the loop gain, and with it the input CM residue that the cap
* corners leave, which follows the excitation: 49 dB of supply rejection at ss, 1.62 V, -40 C.
xm7 mirs mir vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ vbp density, 0.2 V across under vcp
xm8 icms mir vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm9 mir vcp mirs vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ vcp cascode density
xm10 icm vcp icms vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* reset to vcm
xs1 vcm icm rst rstb vdd vss switch_vcm_reset
.ends
