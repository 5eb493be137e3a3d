Mekchop channel at dC = 0: offset, then a 20 mV, 20 kHz supply tone
* The tone starts at 40 us, one period of lead-in, then five periods are measured.
.param tone=20m ftone=20k tdelay=40u
.include rig.spice

vaccel accel 0 0

.save v(outp) v(outn)
.tran 10n 340u

.control
run
meas tran offset avg v(outp,outn) from=20u to=40u
let offset_mv = offset*1000
echo "offset_mv = $&offset_mv"
let vdiff = v(outp) - v(outn)
wrdata tone.txt vdiff
.endc
.end
