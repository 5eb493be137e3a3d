* Output RC low-pass

.subckt lpf v1 v2 outp outn vss

* 300 kohm a side
* 920 squares at 325 ohm
xr_p v1 outp vss sky130_fd_pr__res_high_po w=1 l=920
xr_n v2 outn vss sky130_fd_pr__res_high_po w=1 l=920

* 3.7 pF a side
* The demodulator feeds this through about 1.1 Mohm of switched capacitor,
* so with the ADC's 2 pF the output pole lands at 20 kHz. The RC alone is near 90 kHz.
xc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43

.ends lpf
