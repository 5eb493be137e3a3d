* three fingers of one PMOS (one perimeter with a scale suffix), a shorted dummy pair, a MIM unit and wiring capacitance
.subckt cell vdd out in bias
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=2 ps=5 w=10 l=0.5
X1 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=4 pd=7 as=8 ps=11
+ w=10 l=0.5
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=16 pd=0.013k as=32 ps=17 w=10 l=0.5
X3 bias bias bias vdd sky130_fd_pr__pfet_01v8 ad=1.5 pd=2 as=2.5 ps=4 w=10 l=0.5
X4 bias bias bias vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=6 as=3.5 ps=8 w=10 l=0.5
X5 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=3 as=2 ps=5 w=10 l=1
X6 out bias sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
C0 out vdd 1.5f
.ends
