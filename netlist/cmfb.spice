* switched-capacitor CMFB to vcm
.subckt cmfb vdd vss op on vcm cmc ph1 ph1b ph2 ph2b vbn

* sensing capacitors
xcc1 op cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, divides 0.5 onto the sink gates
xcc2 on cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* refresh capacitors, vcm - vbn in ph2, across the sensing pair in ph1
xcs1 tp1 bt1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF, settles the CM in about ten refreshes
xcs2 tp2 bt2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xs1 op tp1 ph1 ph1b vdd vss switch_small
xs2 on tp2 ph1 ph1b vdd vss switch_small
xs3 cmc bt1 ph1 ph1b vdd vss switch_small
xs4 cmc bt2 ph1 ph1b vdd vss switch_small
xs5 vcm tp1 ph2 ph2b vdd vss switch_small
xs6 vcm tp2 ph2 ph2b vdd vss switch_small
xs7 vbn bt1 ph2 ph2b vdd vss switch_small
xs8 vbn bt2 ph2 ph2b vdd vss switch_small

* wire estimate
cw1 cmc vss 10f
.ends
