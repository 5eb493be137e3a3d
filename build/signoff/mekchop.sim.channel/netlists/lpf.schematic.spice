* lpf
.subckt lpf v1 v2 outp outn vss
xr_p v1 outp vss sky130_fd_pr__res_high_po w=1 l=920
xr_n v2 outn vss sky130_fd_pr__res_high_po w=1 l=920
xc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43
.ends lpf
