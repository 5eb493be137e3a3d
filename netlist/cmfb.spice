* switched-capacitor CMFB to vcm, double-sampled
* On outputs where op is pinned by Cf, every output CM error lands on on alone and so in the
* differential signal. Two refresh sets that swap each half keep that error the same in
* both halves, where the demodulator cancels it.
.subckt cmfb vdd vss op on vcm cmc ph1 ph1b ph2 ph2b vbn

* capacitors: equal 100 fF units, the bottom plate (second terminal) on the output side

* sensing capacitors, two units each
xcc1a cmc op sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 $ 200 fF, divides about 0.5 onto the sink gates
xcc1b cmc op sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcc2a cmc on sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcc2b cmc on sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91

* refresh set A: across the sensing pair in ph1, vcm - vbn in ph2
xcsa1 bota1 topa1 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 $ 100 fF, a third of the error each refresh
xcsa2 bota2 topa2 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xsa1 op topa1 ph1 ph1b vdd vss switch_small
xsa2 on topa2 ph1 ph1b vdd vss switch_small
xsa3 cmc bota1 ph1 ph1b vdd vss switch_small
xsa4 cmc bota2 ph1 ph1b vdd vss switch_small
xsa5 vcm topa1 ph2 ph2b vdd vss switch_small
xsa6 vcm topa2 ph2 ph2b vdd vss switch_small
xsa7 vbn bota1 ph2 ph2b vdd vss switch_small
xsa8 vbn bota2 ph2 ph2b vdd vss switch_small

* refresh set B: the same with the phases swapped
xcsb1 botb1 topb1 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xcsb2 botb2 topb2 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
xsb1 op topb1 ph2 ph2b vdd vss switch_small
xsb2 on topb2 ph2 ph2b vdd vss switch_small
xsb3 cmc botb1 ph2 ph2b vdd vss switch_small
xsb4 cmc botb2 ph2 ph2b vdd vss switch_small
xsb5 vcm topb1 ph1 ph1b vdd vss switch_small
xsb6 vcm topb2 ph1 ph1b vdd vss switch_small
xsb7 vbn botb1 ph1 ph1b vdd vss switch_small
xsb8 vbn botb2 ph1 ph1b vdd vss switch_small
.ends
