* input common-mode loop, drives the Ci pair's common node
.subckt icmfb vdd vss inp inn vcm icm rst rstb vbn vbp

* sensing pairs, inputs against vcm
xm1 icm inp taila vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 15 uA near weak inversion for gm
xm2 mir vcm taila vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 icm inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 mir vcm tailb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tails
xm5 taila vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 3 units, 30 uA, tau under 70 ns at ss, -40 C
xm6 tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* mirror load
xm7 mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 30 uA
xm8 icm mir vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* reset to vcm
xs1 vcm icm rst rstb vdd vss switch_mid

* wire estimate
cw1 icm vss 20f
.ends
