demodulator gain and offset into the filter and the hub ADC
.include ../netlist/demod.spice
.include ../netlist/lpf.spice
.include hub_adc.spice

.param vos=20m
.param sig=100m
.param sig_full=340m

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1

* sampling phases
* Each closes 250 ns into its half and opens at the end of it.
vsh sh_source 0 pulse(0 {vdd} 250n 2n 2n 748n 2u)
rsh sh_source sh 50
vshb shb_source 0 pulse({vdd} 0 250n 2n 2n 748n 2u)
rshb shb_source shb 50
vsl sl_source 0 pulse(0 {vdd} 1250n 2n 2n 748n 2u)
rsl sl_source sl 50
vslb slb_source 0 pulse({vdd} 0 1250n 2n 2n 748n 2u)
rslb slb_source slb 50

* ADC tracking
vtrack track_source 0 pulse(0 {vdd} 3.1u 2n 2n 1998n 10u)
rtrack track_source track 50
vtrackb trackb_source 0 pulse({vdd} 0 3.1u 2n 2n 1998n 10u)
rtrackb trackb_source trackb 50

* amplifier outputs
* The reset pulls each output to vcm plus the offset 10 ns after the samplers
* open, and the excitation step settles from 255 to 355 ns. The offset keeps
* its sign in both halves while the signal changes sign.
vop op_source 0 pwl(0 {vcm+vos-sig} 10n {vcm+vos-sig} 30n {vcm+vos} 255n {vcm+vos} 355n {vcm+vos+sig}
+ 1000n {vcm+vos+sig} 1010n {vcm+vos+sig} 1030n {vcm+vos} 1255n {vcm+vos} 1355n {vcm+vos-sig} 2000n {vcm+vos-sig} r=0)
rop op_source op 300
von on_source 0 pwl(0 {vcm-vos+sig} 10n {vcm-vos+sig} 30n {vcm-vos} 255n {vcm-vos} 355n {vcm-vos-sig}
+ 1000n {vcm-vos-sig} 1010n {vcm-vos-sig} 1030n {vcm-vos} 1255n {vcm-vos} 1355n {vcm-vos+sig} 2000n {vcm-vos+sig} r=0)
ron on_source on 300

* full-scale outputs
vopf opf_source 0 pwl(0 {vcm+vos-sig_full} 10n {vcm+vos-sig_full} 30n {vcm+vos} 255n {vcm+vos} 355n {vcm+vos+sig_full}
+ 1000n {vcm+vos+sig_full} 1010n {vcm+vos+sig_full} 1030n {vcm+vos} 1255n {vcm+vos} 1355n {vcm+vos-sig_full} 2000n {vcm+vos-sig_full} r=0)
ropf opf_source opf 300
vonf onf_source 0 pwl(0 {vcm-vos+sig_full} 10n {vcm-vos+sig_full} 30n {vcm-vos} 255n {vcm-vos} 355n {vcm-vos-sig_full}
+ 1000n {vcm-vos-sig_full} 1010n {vcm-vos-sig_full} 1030n {vcm-vos} 1255n {vcm-vos} 1355n {vcm-vos+sig_full} 2000n {vcm-vos+sig_full} r=0)
ronf onf_source onf 300

* zero-signal outputs
vopz opz_source 0 pwl(0 {vcm+vos} 2000n {vcm+vos} r=0)
ropz opz_source opz 300
vonz onz_source 0 pwl(0 {vcm-vos} 2000n {vcm-vos} r=0)
ronz onz_source onz 300

* signal channel
xdemod vdd 0 op on v1 v2 sh shb sl slb demod
xlpf v1 v2 outp outn 0 lpf
xadc outp outn track trackb 0 vdd hub_adc

* full-scale channel
xdemodf vdd 0 opf onf v1f v2f sh shb sl slb demod
xlpff v1f v2f outpf outnf 0 lpf
xadcf outpf outnf track trackb 0 vdd hub_adc

* zero-signal channel
xdemodz vdd 0 opz onz v1z v2z sh shb sl slb demod
xlpfz v1z v2z outpz outnz 0 lpf
xadcz outpz outnz track trackb 0 vdd hub_adc

.ic v(v1)={vcm} v(v2)={vcm} v(outp)={vcm} v(outn)={vcm}
.ic v(v1f)={vcm} v(v2f)={vcm} v(outpf)={vcm} v(outnf)={vcm}
.ic v(v1z)={vcm} v(v2z)={vcm} v(outpz)={vcm} v(outnz)={vcm}

.option method=gear
.save v(v1) v(v2) v(outp) v(outn) v(xadc.sample_p) v(xadc.sample_n)
.save v(v1f) v(v2f) v(outpf) v(outnf) v(v1z) v(v2z) v(outpz) v(outnz)
.tran 5n 100u

* averages over ten whole periods
.meas tran hold_diff avg par('v(v1)-v(v2)') from=80u to=100u
.meas tran out_diff avg par('v(outp)-v(outn)') from=80u to=100u
.meas tran out_full avg par('v(outpf)-v(outnf)') from=80u to=100u
.meas tran hold_zero avg par('v(v1z)-v(v2z)') from=80u to=100u
.meas tran out_zero avg par('v(outpz)-v(outnz)') from=80u to=100u
.meas tran demod_hold_gain param='hold_diff/(2*sig)'
.meas tran demod_gain param='out_diff/(2*sig)'
.meas tran demod_gain_full param='out_full/(2*sig_full)'
.meas tran demod_hold_offset_mv param='hold_zero*1000'
.meas tran demod_offset_mv param='out_zero*1000'

* output pole from the step out of vcm
.meas tran output_tau when par('v(outp)-v(outn)-0.632*2*sig')=0 rise=1
.meas tran output_tau_us param='output_tau*1e6'
.meas tran output_f3db_khz param='1e-3/(2*3.14159265*output_tau)'

* ripple left by the offset, and the value the ADC holds
.meas tran ripple_high max par('v(outp)-v(outn)') from=80u to=100u
.meas tran ripple_low min par('v(outp)-v(outn)') from=80u to=100u
.meas tran ripple_mv param='(ripple_high-ripple_low)*1000'
.meas tran hold_ripple_high max par('v(v1z)-v(v2z)') from=80u to=100u
.meas tran hold_ripple_low min par('v(v1z)-v(v2z)') from=80u to=100u
.meas tran hold_ripple_mv param='(hold_ripple_high-hold_ripple_low)*1000'
.meas tran adc_held find par('v(xadc.sample_p)-v(xadc.sample_n)') at=100u
.meas tran adc_error_mv param='(adc_held-out_diff)*1000'
.end
