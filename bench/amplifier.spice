* charge amplifier of half H with its loops opened
* A series source at each loop's amplifier input breaks it. The parts and sizes are those of
* the chargeamp cell, which must be kept in step.
.include sensor.spice

* supply, references, phases of half H
vsup vdd 0 {vdd}
vrh rh 0 {vrefh}
rrh rh vrefh 100
vrl rl 0 {vrefl}
rrl rl vrefl 100
vcm0 cm 0 dc {vcm} ac 0
rcm cm vcm 100
vrst rst 0 {reset*vdd}
vrstb rstb 0 {(1-reset)*vdd}
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vexc exc 0 {vdd}
vexcb excb 0 0
vaccel accel 0 0

xbias vdd 0 vbn vbp vcn vcp bias

* loop openings
* differential loop at the OTA's negative input
vdm inn_gate eln dc 0 ac {dm_ac}
* output CM loop at the sink gates, whose load on cmc is copied with the drains on sink
vcmi cmc_gate cmc dc 0 ac {cm_ac}
vsink sink 0 0.2
* input CM loop at its sensing gates
vicp elp_sense elp dc 0 ac {icm_ac}
vicn eln_sense eln dc 0 ac {icm_ac}

* begin amplifier parts
* The loop and noise benches run through scripts/open_loops.tcl, which puts the chargeamp cell
* from signoff (extracted or schematic) in place of everything down to "end amplifier parts",
* with the same gates moved to the same nets. The headroom bench and make crossings use these
* parts as they stand.
.include ../netlist/ota.spice
.include ../netlist/cmfb.spice
.include ../netlist/icmfb.spice
.include ../netlist/switch.spice

xota vdd 0 elp inn_gate op on cmc_gate vbn vbp vcn vcp ota
xcmfb vdd 0 op on vcm cmc ph1 ph1b ph2 ph2b vbn cmfb
xload1 sink cmc 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
xload2 sink cmc 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
xicm vdd 0 elp_sense eln_sense vcm icm rst rstb vbn vbp vcp icmfb

* Cf, Ci pair, cancellation pair and dummy, as in the cell: 0.5 pF units
xcf1 eln op sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcf2 eln op sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci1a elp icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci1b elp icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci1c elp icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci1d elp icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci2a eln icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci2b eln icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci2c eln icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xci2d eln icm sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1a elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1b elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1c elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1d elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1e elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1f elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1g elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1h elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1i elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc1j elp cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2a eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2b eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2c eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2d eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2e eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2f eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2g eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2h eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2i eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcc2j eln cdrv sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcd1 vcm on sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcd2 vcm on sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xs1 eln op rst rstb vdd 0 switch_cf_reset
xs2 vcm elp rst rstb vdd 0 switch_vcm_reset

* cancellation plates on vrefl, where the cell's own drive puts them while exc is high
rcdrv cdrv vrefl 50
* end amplifier parts

* proof mass on vrefh
rmass mass vrefh 50
xsens mass elp eln accel sensor

* demodulator sampling capacitors on the outputs
xsop op 0 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
xson on 0 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2

* DC levels of the floating nodes
* The clocked circuit sets them each half: the reset ties the inputs to vcm and op to in-, and the
* refresh holds vcm - vbn across the CMFB's sensing capacitors. Here 1 Mohm paths behind 1 MH
* chokes do it, open over the whole AC range. Plain 1 Gohm paths let the operating point drift
* on pA of leakage and often failed to converge once the input CM loop had 48 dB of gain.
ldcp icmdc dcp 1meg
rdcp dcp elp 1meg
ldcn icmdc dcn 1meg
rdcn dcn eln 1meg
ldcf optap dcf 1meg
rdcf dcf eln 1meg
bcmref cmref 0 v = (v(op) + v(on))/2 - v(vcm) + v(vbn) + v(cmshift)
ldcc cmref dcc 1meg
rdcc dcc cmc 1meg
.nodeset v(elp)={vcm} v(eln)={vcm} v(icm)={vcm} v(op)={vcm} v(on)={vcm}
.option itl1=1000

* output levels for the headroom bench, 0 V elsewhere
vshift op optap dc 0
vcmshift cmshift 0 dc 0

* icm offset from the inputs for the input CM loop at its swing ends, 0 V elsewhere
vicmshift icm icmdc dc 0
