Mekchop channel at dC = 0: offset, then a 20 mV, 20 kHz supply tone
* The tone starts at 40 us, one period of lead-in, then five periods are measured.
.param start_out=0 tone=20m ftone=20k tdelay=40u
.include rig.spice
* A 60 dB tone rejection is a 20 uV line, below what the channel benches' tolerances resolve
* (they read 48.7 dB where gear at reltol=1e-4 and a trapezoidal run at chgtol=1e-15 both read 69.6).
.option method=gear reltol=1e-4

vaccel accel 0 0

.save v(outp) v(outn)
.tran 10n 340u

.control
run
let vdiff = v(outp) - v(outn)
meas tran offset avg vdiff from=20u to=40u
let offset_mv = offset*1000
echo "offset_mv = $&offset_mv"
wrdata tone.txt vdiff
.endc
.end
