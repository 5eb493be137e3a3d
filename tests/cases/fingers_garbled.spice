* a device whose width is not a number
.subckt pair vdd vss inp outp tail
X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=ten l=0.5
.ends
