* Constant-gm bias with cascode references and start-up
.subckt bias vdd vss vbn vbp vcn vcp

* pmos mirror
xmp1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=26.1 pd=171.6 ps=193.05 $ unit source, the OTA's folding source density
xmp2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=26.1 pd=171.6 ps=193.05 $ same as xmp1
xmpc1 vbn vcp p1 vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=26.1 pd=171.6 ps=193.05 $ unit cascode, the OTA's cascode density
xmpc2 vbp vcp p2 vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=26.1 pd=171.6 ps=193.05 $ unit cascode

* nmos pair
xmnc1 vbn vcn n1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit cascode
xmn1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit sink, Iu at 0.22 V
xmn2 vbp vbn resistor vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four units of xmn1

* Only xmn2 goes without a cascode, because vbp is about 0.5 V at ss_cold and leaves
* no room for one. Its drain then follows vdd, which moves Iu by 3 to 4 % over 1.62 to 1.98 V.
xr1 resistor vss vss sky130_fd_pr__res_high_po w=1 l=21.6 $ 7.4 kohm, Iu = 10 uA at tt

* vcn replica
xmp3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=26.1 pd=171.6 ps=193.05 $ Iu copy
xmnc3 vcn vcn ncascode vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit cascode as a diode
xr2 ncascode vss vss sky130_fd_pr__res_high_po w=1 l=64 $ 21 kohm, 0.22 V on the sinks

* vcp replica
* Iu times R3 scales with the thermal voltage like the sources' saturation, so their margin
* stays between 73 and 82 mV over the corners at full swing.
xr3 vdd pcascode vss sky130_fd_pr__res_high_po w=1 l=34 $ 11.2 kohm, 0.14 V on the sources at tt
xmpc3 vcp vcp pcascode vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=26.1 pd=171.6 ps=193.05 $ unit cascode as a diode
xmn4 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Iu copy

* start-up
* The kick must come from vdd. Each cascode bias needs the core running, so a device
* that only pulls vbp towards vbn leaves both branches stuck with their cascodes off.
xmsp kick vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, under 0.4 uA once started
xmsn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xmsp once vbn is up
xms vdd kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts vbn from zero

* wire estimate
cw1 vbn vss 20f
cw2 vbp vss 20f
cw3 vcn vss 20f
cw4 vcp vss 20f

.ends bias
