* a charge amplifier cut down to the devices that close its loops, in subcircuits as in the schematic
.subckt unused a b params: value=5p
c1 a b {value}
.ends

.subckt ota vdd vss inp inn op on cmc vbn
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 $ input pair
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8
xm9 on cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2
xm10 op cmc vss vss sky130_fd_pr__nfet_01v8
+ w=20 l=1 nf=2
.ends ota

.subckt icmfb vdd vss inp inn icm vbn
xm1 icm inp taila vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
xm3 icm inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1
xm5 taila vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1
xm6 tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1
.ends

.subckt chargeamp vdd vss elp eln op on vbn
xota vdd vss elp eln op on cmc vbn ota
xicm vdd vss elp eln icm vbn icmfb
xcf eln op sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cw cmc vss 2f
.ends chargeamp
