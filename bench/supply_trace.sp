Mekchop supply deck with the nodes that the supply-line trace reads
* The channel runs as in supply.sp, and the two decks are changed together. Two copies of the
* demodulator with ideal switches (no channel charge) take the same op and on through buffers
* and drive their own filter and hub ADC. Copy 0 tracks with the hub ADC and copy 1 one
* half-period later. The real output less copy 0 is the demodulator's own injection, and half of
* copy 0 less copy 1 is the hub ADC's fold.
.param start_out=0 tone=20m ftone=20k tdelay=0
.include rig.spice
xfix vdd clk vrefh vrefl vcm track trackb hub_fixture tone={tone} ftone={ftone} tdelay={tdelay} duty={duty}
.option method=trap reltol=1e-4 trtol=0.5

.include divider_start.spice

vaccel accel 0 0

* ideal demodulator
* Its samplers open 12 ns before every rising clock edge, with op and on still at rest: once the
* real samplers start to open, their channel charge kicks op and on by a few mV, which a copy that
* opened with sh would keep. At the edges in the middle of a half they open and close again.
* vblock follows the fixture's clock, whose first rising edge is at 100 ns.
.model ideal_switch sw vt=0.8 vh=0.05 ron=500 roff=1e13
vblock block 0 pulse(0 1 88n 1n 1n 30n 500n)

.subckt ideal_demod op on v1 v2 sh sl block vss
eop opc vss op vss 1
eon onc vss on vss 1
bhigh track_high vss v = v(sh) - 2*v(block)
blow track_low vss v = v(sl) - 2*v(block)
ssample_a opc sample_a track_high vss ideal_switch
ssample_c onc sample_c track_high vss ideal_switch
sshare_a sample_a v1 sl vss ideal_switch
sshare_c sample_c v2 sl vss ideal_switch
ssample_b onc sample_b track_low vss ideal_switch
ssample_d opc sample_d track_low vss ideal_switch
sshare_b sample_b v1 sh vss ideal_switch
sshare_d sample_d v2 sh vss ideal_switch
xcap_a sample_a vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcap_b sample_b vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcap_c sample_c vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcap_d sample_d vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xhold_1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xhold_2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
cwire_a sample_a vss 10f
cwire_b sample_b vss 10f
cwire_c sample_c vss 10f
cwire_d sample_d vss 10f
cwire_1 v1 vss 20f
cwire_2 v2 vss 20f
.ends

* copy 0, tracking with the hub ADC
xideal0 xdut.op xdut.on hold0p hold0n xdut.sh xdut.sl block 0 ideal_demod
xlpf0 hold0p hold0n out0p out0n 0 lpf
xadc0 out0p out0n track trackb 0 vdd hub_adc

* copy 1, tracking 1 us later, which turns the excitation's sign at its samples
vtrack1 tr1 0 pulse(0 {vdd} 9u 2n 2n 2u 10u)
rtrack1 tr1 track1 50
vtrackb1 trb1 0 pulse({vdd} 0 9u 2n 2n 2u 10u)
rtrackb1 trb1 trackb1 50
xideal1 xdut.op xdut.on hold1p hold1n xdut.sh xdut.sl block 0 ideal_demod
xlpf1 hold1p hold1n out1p out1n 0 lpf
xadc1 out1p out1n track1 trackb1 0 vdd hub_adc

.ic v(hold0p)={vcm} v(hold0n)={vcm} v(out0p)={vcm} v(out0n)={vcm}
.ic v(hold1p)={vcm} v(hold1n)={vcm} v(out1p)={vcm} v(out1n)={vcm}

.save v(vdd) v(xdut.op) v(xdut.on) v(elp) v(eln) v(xdut.sh) v(xdut.sl)
+ v(outp) v(outn) v(out0p) v(out0n) v(out1p) v(out1n)
.tran 50n 290u

.control
run
let vdiff = v(outp) - v(outn)
meas tran offset avg vdiff from=40u to=290u
let offset_mv = offset*1000
echo "offset_mv = $&offset_mv"
wrdata tone.txt vdiff
set wr_singlescale
set wr_vecnames
wrdata trace.txt v(vdd) v(xdut.op) v(xdut.on) v(elp) v(eln) v(xdut.sh) v(xdut.sl) v(outp) v(outn) v(out0p) v(out0n) v(out1p) v(out1n)
.endc
.end
