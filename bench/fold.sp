Mekchop channel at dC = 0 with a 20 mV, 510 kHz supply tone, folded to 10 kHz
.param start_out=0 tone=20m ftone=510k tdelay=10u
* The tone starts at 10 us; one period of the 10 kHz fold product from 50 us is measured.
.include rig.spice
* A 60 dB tone rejection is a 20 uV line, below what the channel benches' tolerances resolve
* (they read 48.7 dB where gear at reltol=1e-4 and a trapezoidal run at chgtol=1e-15 both read 69.6).
.option method=gear reltol=1e-4

.include divider_start.spice

vaccel accel 0 0

.save v(outp) v(outn)
.tran 10n 150u

.control
run
let vdiff = v(outp) - v(outn)
wrdata tone.txt vdiff
.endc
.end
