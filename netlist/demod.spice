* Demodulating sample-and-hold

.subckt demod_switch a b on onb vdd vss
* carries the low end; 24 um because its gate is on the 1.51 V rail, which leaves it nearly off
* above 0.8 V at ss_cold, while the PMOS width is held by its leakage
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* carries mid-rail and up, 4.3 kohm worst for the pair at ss_cold; 0.24 nA off at ff, 1.62 V, 85 C
* The well stays on vdd. A well tied to the signal side forward-biases the
* far junction once the switch is open and that side is the higher one.
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends demod_switch

.subckt demod vdd vss op on v1 v2 sh shb sl slb

* half H samples, half L shares
xsample_a op sample_a sh shb vdd vss demod_switch
xsample_c on sample_c sh shb vdd vss demod_switch
xshare_a sample_a v1 sl slb vdd vss demod_switch
xshare_c sample_c v2 sl slb vdd vss demod_switch

* half L samples, half H shares
xsample_b on sample_b sl slb vdd vss demod_switch
xsample_d op sample_d sl slb vdd vss demod_switch
xshare_b sample_b v1 sh shb vdd vss demod_switch
xshare_d sample_d v2 sh shb vdd vss demod_switch

* sampling capacitors
* 0.89 pF, at most 1.0 pF on an OTA output at cap high
xcap_a sample_a vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcap_b sample_b vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcap_c sample_c vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcap_d sample_d vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* hold capacitors
* 2.2 pF, two and a half times the sampling ones. Whatever op - on carries in both halves
* arrives here with alternating sign, and a hold equal to the sampling capacitor kept a third of
* it as 500 kHz ripple for the filter and the hub ADC, whose 10 us sampling folds its supply
* sidebands to 20 kHz. A larger hold with a smaller filter capacitor would cut more, but the
* ADC's 2 pF then holds the output back and the step settles slower.
xhold_1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xhold_2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* wire estimate
cwire_a sample_a vss 10f
cwire_b sample_b vss 10f
cwire_c sample_c vss 10f
cwire_d sample_d vss 10f
cwire_1 v1 vss 10f
cwire_2 v2 vss 10f

.ends demod
