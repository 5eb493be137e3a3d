* a MOSFET card with its bulk missing
.subckt cell vdd out in
X0 out in vdd sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=2 ps=5 w=10 l=0.5
.ends
