Mekchop channel: nine-level dC staircase over +-360 fF
.param start_out=-0.9 tone=0 ftone=20k tdelay=0
.include rig.spice
xfix vdd clk vrefh vrefl vcm track trackb fixture tone={tone} ftone={ftone} tdelay={tdelay} duty={duty}
* Trapezoidal integration at default tolerances ran 1.6 times faster than gear and stayed within
* 0.14 % of sensitivity of a gear run at reltol=1e-4 at tt, ss_cold and ff_hot. Looser settings
* (trtol=10) moved it by 2.5 %. A 25 ns maximum step keeps that agreement and runs 15 % faster; at
* 50 ns the nonlinearity read 0.16 % where 10 ns and 25 ns read 0.10 %.
.option method=trap

* nine levels over +-360 fF, 50 us each, after 60 us at -450 fF
* The lead-in level makes every measured level follow an equal 90 fF step. The filter and the ADC's
* sampled load still lag by 2.5 to 4 mV at the end of a level, the same for every equal step, so
* the line absorbs it; a first level with no step before it read as 0.35 to 0.58 % of nonlinearity.
vaccel accel 0 pwl(0 -0.45 60u -0.45 60.2u -0.36 110u -0.36 110.2u -0.27 160u -0.27
+ 160.2u -0.18 210u -0.18 210.2u -0.09 260u -0.09 260.2u 0 310u 0 310.2u 0.09 360u 0.09
+ 360.2u 0.18 410u 0.18 410.2u 0.27 460u 0.27 460.2u 0.36)

.save v(outp) v(outn) v(accel)
.tran 25n 510u

.control
run
let vdiff = v(outp) - v(outn)
meas tran lin_in1 avg v(accel) from=100u to=110u
meas tran lin_out1 avg vdiff from=100u to=110u
meas tran lin_in2 avg v(accel) from=150u to=160u
meas tran lin_out2 avg vdiff from=150u to=160u
meas tran lin_in3 avg v(accel) from=200u to=210u
meas tran lin_out3 avg vdiff from=200u to=210u
meas tran lin_in4 avg v(accel) from=250u to=260u
meas tran lin_out4 avg vdiff from=250u to=260u
meas tran lin_in5 avg v(accel) from=300u to=310u
meas tran lin_out5 avg vdiff from=300u to=310u
meas tran lin_in6 avg v(accel) from=350u to=360u
meas tran lin_out6 avg vdiff from=350u to=360u
meas tran lin_in7 avg v(accel) from=400u to=410u
meas tran lin_out7 avg vdiff from=400u to=410u
meas tran lin_in8 avg v(accel) from=450u to=460u
meas tran lin_out8 avg vdiff from=450u to=460u
meas tran lin_in9 avg v(accel) from=500u to=510u
meas tran lin_out9 avg vdiff from=500u to=510u
.endc
.end
