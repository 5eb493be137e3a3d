Mekchop channel for the model bench: sensitivity and the charge amplifier's nodes in every half
.param start_out=0 tone=0 ftone=20k tdelay=0
.include rig.spice
xfix vdd clk vrefh vrefl vcm track trackb fixture tone={tone} ftone={ftone} tdelay={tdelay} duty={duty}
* The OTA gain is read from a step of about 100 uV across its inputs, which default tolerances
* do not resolve, so this run takes reltol=1e-4 where the channel bench keeps the default.
.option method=trap reltol=1e-4

* the channel bench's stimulus: 0 for 60 us after a 10 us start, then +100 fF
vaccel accel 0 pwl(0 0 70u 0 70.2u 0.1)

.save v(outp) v(outn) v(xdut.op) v(xdut.on) v(elp) v(eln) v(mass) v(xdut.rst)
.tran 25n 130u

.control
set num_threads=1
set wr_singlescale
run
let vdiff = v(outp) - v(outn)
wrdata model_nodes.txt v(xdut.op) v(xdut.on) v(elp) v(eln) v(mass) v(xdut.rst) vdiff
.endc
.end
