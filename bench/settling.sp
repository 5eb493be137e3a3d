Mekchop channel at +360 fF: reset residue and output settling in each half
.param start_out=0 tone=0 ftone=20k tdelay=0
.include rig.spice
xfix vdd clk vrefh vrefl vcm track trackb fixture tone={tone} ftone={ftone} tdelay={tdelay} duty={duty}
* Trapezoidal integration at default tolerances ran 1.6 times faster than gear and stayed within
* 0.06 % of sensitivity of a gear run at reltol=1e-4. Looser settings (trtol=10) moved it by 2.5 %.
.option method=trap

vaccel accel 0 0.36

.save v(xdut.rst) v(xdut.op) v(xdut.on) v(elp) v(eln) v(xdut.xca.icm) v(vcm)
.tran 10n 20u

.control
run
meas tran level find v(xdut.rst) at=1u
meas tran top max v(xdut.rst) from=10u to=14u
let mid = top/2

* last two reset releases and the ends of the halves they open
meas tran release1 when v(xdut.rst)=$&mid fall=last from=14u to=18u
let release0 = release1 - 1u
let end0 = release0 + 750n - 5n
let end1 = release1 + 750n - 5n

* reset residue: how far the inputs still move in the reset's last 22 ns
let inputs = v(eln) - v(elp)
let early0 = release0 - 27n
let early1 = release1 - 27n
let late0 = release0 - 5n
let late1 = release1 - 5n
meas tran in_early0 find inputs at=$&early0
meas tran in_late0 find inputs at=$&late0
meas tran in_early1 find inputs at=$&early1
meas tran in_late1 find inputs at=$&late1
let residue = max(abs(in_late0 - in_early0), abs(in_late1 - in_early1))*1e6
echo "reset_residue_uv = $&residue"

* outputs at the end of each settling window, and their move in the last 70 ns
let before0 = end0 - 70n
let before1 = end1 - 70n
meas tran op_end0 find v(xdut.op) at=$&end0
meas tran op_end1 find v(xdut.op) at=$&end1
meas tran on_end0 find v(xdut.on) at=$&end0
meas tran on_end1 find v(xdut.on) at=$&end1
meas tran op_before0 find v(xdut.op) at=$&before0
meas tran op_before1 find v(xdut.op) at=$&before1
meas tran on_before0 find v(xdut.on) at=$&before0
meas tran on_before1 find v(xdut.on) at=$&before1
let op_move = max(abs(op_end0 - op_before0), abs(op_end1 - op_before1))*1e6
let on_move = max(abs(on_end0 - on_before0), abs(on_end1 - on_before1))*1e6
echo "op_last_tau_uv = $&op_move"
echo "on_last_tau_uv = $&on_move"
let swing = abs((op_end1 - on_end1) - (op_end0 - on_end0))*1000
echo "output_swing_mv = $&swing"
.endc
.end
