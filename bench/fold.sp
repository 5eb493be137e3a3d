Mekchop channel at dC = 0 with a 20 mV, 510 kHz supply tone, folded to 10 kHz
.param tone=20m ftone=510k tdelay=10u
.include rig.spice

vaccel accel 0 0

.save v(outp) v(outn)
.tran 10n 250u

.control
run
let vdiff = v(outp) - v(outn)
wrdata tone.txt vdiff
.endc
.end
