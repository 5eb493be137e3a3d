* a MOSFET whose drain area is not a number
.subckt cell vdd out in
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1.2.3 pd=3 as=2 ps=5 w=10 l=0.5
.ends
