Mekchop channel at dC = 0 with a 20 mV, 510 kHz supply tone, folded to 10 kHz
.param start_out=0 tone=20m ftone=510k tdelay=10u
* The tone starts at 10 us; one period of the 10 kHz fold product from 50 us is measured.
.include rig.spice
xfix vdd clk vrefh vrefl vcm track trackb fixture tone={tone} ftone={ftone} tdelay={tdelay} duty={duty}
* The supply bench's setting: a line of tens of uV needs the truncation-error bound tightened
* (doc/notes/simulation-rate.md).
.option method=trap reltol=1e-4 trtol=0.5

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
