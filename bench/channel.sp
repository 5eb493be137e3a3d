Mekchop channel: sensitivity per +100 fF and power
.param start_out=0 tone=0 ftone=20k tdelay=0
.include rig.spice
xfix vdd clk vrefh vrefl vcm track trackb fixture tone={tone} ftone={ftone} tdelay={tdelay} duty={duty}
* Trapezoidal integration at default tolerances ran 1.6 times faster than gear and stayed within
* 0.14 % of sensitivity of a gear run at reltol=1e-4 at tt, ss_cold and ff_hot. Looser settings
* (trtol=10) moved it by 2.5 %. A 25 ns maximum step keeps that agreement and runs 15 % faster; at
* 50 ns the nonlinearity read 0.16 % where 10 ns and 25 ns read 0.10 %.
.option method=trap

* 0 for 60 us after a 10 us start, then +100 fF
vaccel accel 0 pwl(0 0 70u 0 70.2u 0.1)

.save v(outp) v(outn) v(xfix.sup) v(xfix.xsources.rh) v(xfix.xsources.rl) v(xfix.xsources.cm) i(v.xfix.vsup) i(v.xfix.xsources.vrh) i(v.xfix.xsources.vrl) i(v.xfix.xsources.vcm0)
.tran 25n 130u

.control
run
let vdiff = v(outp) - v(outn)
meas tran zero avg vdiff from=50u to=70u
meas tran full avg vdiff from=110u to=130u
let sens = (full - zero)*1000
echo "sens_mv = $&sens"
wrdata channel.txt vdiff

* supply and references over whole periods, from each source's own terminal
let psup = v(xfix.sup)*i(v.xfix.vsup)
let prefs = v(xfix.xsources.rh)*i(v.xfix.xsources.vrh) + v(xfix.xsources.rl)*i(v.xfix.xsources.vrl) + v(xfix.xsources.cm)*i(v.xfix.xsources.vcm0)
meas tran supply avg psup from=50u to=70u
meas tran refs avg prefs from=50u to=70u
let power = -(supply + refs)*1000
echo "power_mw = $&power"
.endc
.end
