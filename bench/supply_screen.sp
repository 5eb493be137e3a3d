Mekchop channel at dC = 0 and two supplies 100 mV apart: the static supply screen
* op - on is read at the end of each half over the last ten periods of each run, by which time it
* has settled to about 1 uV. Its change with vdd differs between the halves by 2B, which the
* demodulator turns into a 20 kHz line with a supply tone. A static figure only screens, and the
* trace on the supply bench is the measurement.
.param start_out=0 tone=0 ftone=20k tdelay=0
.include rig.spice
xfix vdd clk vrefh vrefl vcm track trackb hub_fixture tone={tone} ftone={ftone} tdelay={tdelay} duty={duty}
.option method=trap reltol=1e-4 trtol=0.5

.include divider_start.spice

vaccel accel 0 0

* carries the corner's supply into the control section
vlevel level 0 {vdd}
rlevel level 0 1meg

.save v(vdd) v(xdut.op) v(xdut.on) v(xdut.sh) v(xdut.sl)
.tran 25n 50u

.control
set wr_singlescale
set wr_vecnames
let supply = @vlevel[dc]
let low = supply - 0.05
let high = supply + 0.05

alterparam vdd = $&low
reset
run
wrdata screen_low.txt v(vdd) v(xdut.op) v(xdut.on) v(xdut.sh) v(xdut.sl)

alterparam vdd = $&high
reset
run
wrdata screen_high.txt v(vdd) v(xdut.op) v(xdut.on) v(xdut.sh) v(xdut.sl)
.endc
.end
