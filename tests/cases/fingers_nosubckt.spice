X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
