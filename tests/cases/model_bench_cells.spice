* capacitors of a small charge amplifier, as an extraction writes them
.subckt core elp eln op icm cdrv vss
xcf1 eln op sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcf2 eln op sky130_fd_pr__cap_mim_m3_1
+ w=15.65 l=15.65
Cw46 eln op 1.5e-14
xci1 elp icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci2 elp icm sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65 m=3
xcc elp cdrv sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2
cpar elp vss 31f
cw1 elp op 2f
xdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xm1 op elp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
