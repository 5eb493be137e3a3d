Mekchop channel: sensitivity at the row's supply and temperature against 1.8 V, 27 C
.param start_out=0 tone=0 ftone=20k tdelay=0
.include rig.spice
xfix vdd clk vrefh vrefl vcm track trackb fixture tone={tone} ftone={ftone} tdelay={tdelay} duty={duty}
* Trapezoidal integration at default tolerances ran 1.6 times faster than gear and stayed within
* 0.14 % of sensitivity of a gear run at reltol=1e-4 at tt, ss_cold and ff_hot. Looser settings
* (trtol=10) moved it by 2.5 %. A 25 ns maximum step keeps that agreement and runs 15 % faster; at
* 50 ns the nonlinearity read 0.16 % where 10 ns and 25 ns read 0.10 %.
.option method=trap

vaccel accel 0 pwl(0 0 70u 0 70.2u 0.1)

.save v(outp) v(outn)
.tran 25n 130u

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
