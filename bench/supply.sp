Mekchop channel at dC = 0: offset, then a 20 mV, 20 kHz supply tone
* The channel's differential output settles to its offset over about 60 us from power-up, so the
* offset is read from 50 to 70 us. The tone starts at 70 us; one period of lead-in, then the
* specification's five periods from 120 us are measured.
.param start_out=0 tone=20m ftone=20k tdelay=70u
.include rig.spice
* A 60 dB tone rejection is a 20 uV line, below what the channel benches' tolerances resolve
* (they read 48.7 dB where gear at reltol=1e-4 and a trapezoidal run at chgtol=1e-15 both read 69.6).
* The 10 ns maximum step stays: a 50 ns one moved mismatch samples by up to 4 dB.
.option method=gear reltol=1e-4

vaccel accel 0 0

.save v(outp) v(outn)
.tran 10n 370u

.control
run
let vdiff = v(outp) - v(outn)
meas tran offset avg vdiff from=50u to=70u
let offset_mv = offset*1000
echo "offset_mv = $&offset_mv"
wrdata tone.txt vdiff
.endc
.end
