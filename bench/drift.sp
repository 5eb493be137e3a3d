Mekchop channel: sensitivity at the row's supply and temperature against 1.8 V, 27 C
.param tone=0 ftone=20k tdelay=0
.include rig.spice
* Trapezoidal integration with a 0.1 fC charge tolerance and trtol=10 ran 2.4 times faster than
* gear at default tolerances, within 0.1 mV of offset and 0.03 % of sensitivity of a reltol=1e-4 run.
.option method=trap chgtol=1e-13 trtol=10

vaccel accel 0 pwl(0 0 70u 0 70.2u 0.1)

.save v(outp) v(outn)
.tran 10n 130u

.control
run
let vdiff = v(outp) - v(outn)
meas tran zero avg vdiff from=50u to=70u
meas tran full avg vdiff from=110u to=130u
let corner_sens = full - zero
* a vector of this plot is gone after reset, so the figure is kept as a variable
set corner_sens = "$&corner_sens"

alterparam vdd=1.8
reset
option temp=27
run
let vdiff = v(outp) - v(outn)
meas tran zero_nominal avg vdiff from=50u to=70u
meas tran full_nominal avg vdiff from=110u to=130u
let nominal_sens = full_nominal - zero_nominal
let drift = 100*($corner_sens - nominal_sens)/nominal_sens
echo "drift_pct = $&drift"
.endc
.end
