output filter response with the ADC load
.include ../netlist/lpf.spice

* demodulator source
* Each hold node is refreshed by one 21 x 21 um sampling capacitor per 1 us half,
* which acts as a resistor of 1/(f*Cs) at 20 kHz. Cs follows the kit's MIM corner.
* The hold capacitors are the demodulator's own (33 x 33 um, netlist/demod.spice).
.param csample={sw_cap_mim_ca*(21+sw_cap_mim_dw*1e6)**2}
.param rdemod={1/(1e6*csample)}

* through the demodulator, into its hold capacitors
vdrive_p drive_p 0 dc {vcm} ac 0.5
vdrive_n drive_n 0 dc {vcm} ac -0.5
rdemod_p drive_p v1 {rdemod}
rdemod_n drive_n v2 {rdemod}
xhold_p v1 0 sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xhold_n v2 0 sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xlpf v1 v2 outp outn 0 lpf
cadc_p outp 0 2p
cadc_n outn 0 2p

* from a low-impedance source
rsource_p drive_p v1s 100
rsource_n drive_n v2s 100
xlpf_rc v1s v2s outps outns 0 lpf
cadc_ps outps 0 2p
cadc_ns outns 0 2p

.meas ac rdemod_kohm param='rdemod/1000'
.save v(outp) v(outn) v(outps) v(outns)

.control
ac dec 200 100 10meg
let gain_db = db(v(outp)-v(outn))
let rc_gain_db = db(v(outps)-v(outns))
meas ac f3db when gain_db=-3.0103 fall=1
meas ac rc_f3db when rc_gain_db=-3.0103 fall=1
let f3db_khz = f3db/1000
let rc_f3db_khz = rc_f3db/1000
echo "f3db_khz = $&f3db_khz"
echo "rc_f3db_khz = $&rc_f3db_khz"
.endc
.end
