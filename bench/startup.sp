bias start-up from zero under a 10 ms supply ramp
.include ../netlist/bias.spice

* supply ramp, then held
vsupply supply 0 pwl(0 0 10m {vdd})
rsupply supply vdd 1
vhold hold 0 {vcm}

xdut vdd 0 vbn vbp vcn vcp bias

* cascoded copy of the unit sink
xcopy copyd vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcopyc copyo vcn copyd 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsense hold copyo 0

* output from 9.5 ms only, at most 1 us apart
.tran 1u 10.2m 9.5m 1u uic

.control
save vsense#branch
run
let iref = vsense#branch*1e6
wrdata iref.txt iref
let iref_ua = iref[length(iref)-1]
print iref_ua
.endc
.end
