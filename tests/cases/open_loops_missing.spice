* the flat amplifier without the input CM device on eln
.subckt chargeamp vdd vss elp eln op on vbn
Xmerged0 xota_foldn elp xota_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 m=4 mult=4
Xmerged1 xota_tail eln xota_foldp vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 m=4 mult=4
Xmerged2 vss vbn xota_tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 m=8 mult=8
Xmerged3 vss cmc on vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 m=2 mult=2
Xmerged4 op cmc vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 m=2 mult=2
Xmerged5 icm elp xicm_taila vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1 m=2 mult=2
Xmerged7 vss vbn xicm_taila vss sky130_fd_pr__nfet_01v8 ad=1.09 pd=7.79 as=1.09 ps=7.79 w=7.5 l=1 m=2 mult=2
X9 eln op sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
Cw0 cmc vss 2e-15
Cw1 eln xota_tail 1e-15
.ends
