Mekchop channel at dC = 0: offset and a 20 mV, 20 kHz supply tone
* The tone runs from power-up. The output settles to its offset through the filter (tau about
* 8.6 us), so both figures are taken over the same five tone periods from 40 us: the offset as
* their mean, where the tone averages out, and the line through a Hann window, which keeps
* the rest of the start-up out of it.
.param start_out=0 tone=20m ftone=20k tdelay=0
.include rig.spice
* A line of tens of uV is at the integrator's mercy: gear at reltol = 1e-4 read one mismatch sample
* 7.6 dB low. Trapezoidal integration with the truncation-error bound tightened (trtol = 0.5) reads
* the line within 1 dB of the mean of trapezoidal at 1e-6 and gear at 1e-7 at every corner and on
* the worst sample (doc/notes/simulation-rate.md).
.option method=trap reltol=1e-4 trtol=0.5

.include divider_start.spice

vaccel accel 0 0

.save v(outp) v(outn)
.tran 50n 290u

.control
run
let vdiff = v(outp) - v(outn)
meas tran offset avg vdiff from=40u to=290u
let offset_mv = offset*1000
echo "offset_mv = $&offset_mv"
wrdata tone.txt vdiff
.endc
.end
