* Output RC low-pass

.subckt lpf v1 v2 outp outn vss

* 490 kohm a side
* 1500 squares at 325 ohm
xr_p v1 outp vss sky130_fd_pr__res_high_po w=1 l=1500
xr_n v2 outn vss sky130_fd_pr__res_high_po w=1 l=1500

* 1.46 pF a side
* The demodulator's hold takes a third of the pole's capacitance, so the resistor and this
* capacitor with the ADC's 2 pF make a second pole near 90 kHz, which cuts the hold's 500 kHz
* ripple before the ADC samples it.
xc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.ends lpf
