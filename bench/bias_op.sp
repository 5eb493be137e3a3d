bias references against cascoded user devices
.include ../netlist/bias.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vhold hold 0 {vcm}

xdut vdd 0 vbn vbp vcn vcp bias

* nmos sink and cascode
xsink sinkd vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkc nout vcn sinkd 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vnsense hold nout 0

* pmos source and cascode
xsource sourced vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=26.1 pd=171.6 ps=193.05
xsourcec pout vcp sourced vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=26.1 pd=171.6 ps=193.05
vpsense pout hold 0

.control
save all @m.xsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xsinkc.msky130_fd_pr__nfet_01v8[vdsat] @m.xsource.msky130_fd_pr__pfet_01v8[vdsat] @m.xsourcec.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmsp.msky130_fd_pr__pfet_01v8[id]
op

* currents and drain voltages
let in_ua = i(vnsense)*1e6
let ip_ua = i(vpsense)*1e6
let vsink_mv = v(sinkd)*1e3
let vsource_mv = (v(vdd) - v(sourced))*1e3

* margins out of triode, Vds - Vdsat
let sink_margin_mv = vsink_mv - abs(@m.xsink.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let ncascode_margin_mv = (v(nout) - v(sinkd) - abs(@m.xsinkc.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let source_margin_mv = vsource_mv - abs(@m.xsource.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let pcascode_margin_mv = (v(sourced) - v(pout) - abs(@m.xsourcec.msky130_fd_pr__pfet_01v8[vdsat]))*1e3

* bias supply and start-up leftovers
let idd_ua = -i(vsupply)*1e6 - ip_ua
let istart_na = abs(@m.xdut.xmsp.msky130_fd_pr__pfet_01v8[id])*1e9

let vbn_mv = v(vbn)*1e3
let vbp_mv = v(vbp)*1e3
let vcn_mv = v(vcn)*1e3
let vcp_mv = v(vcp)*1e3
print in_ua ip_ua vsink_mv vsource_mv sink_margin_mv ncascode_margin_mv source_margin_mv pcascode_margin_mv idd_ua istart_na vbn_mv vbp_mv vcn_mv vcp_mv
.endc
.end
