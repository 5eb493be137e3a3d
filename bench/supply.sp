Mekchop channel at dC = 0: offset and a 20 mV, 20 kHz supply tone
* The tone runs from power-up. The output settles to its offset through the filter (tau about
* 8.6 us), so both figures are taken over the same five tone periods from 40 us: the offset as
* their mean, where the tone averages out, and the line through a Hann window, which keeps
* the rest of the start-up out of it.
.param start_out=0 tone=20m ftone=20k tdelay=0
.include rig.spice
* Gear at reltol = 1e-4 with a 50 ns maximum step reads the 20 kHz line of the ff_hot channel
* within 0.4 dB of gear at 1e-5 and 1e-6 (doc/notes/simulation-rate.md).
.option method=gear reltol=1e-4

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
