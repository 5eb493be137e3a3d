* Mekchop readout channel
.subckt mekchop vdd vss clk vrefh vrefl vcm mass elp eln outp outn

xbias vdd vss vbn vbp vcn vcp bias
xpg vdd vss clk vrefh vrefl mass rst rstb exc excb sh shb sl slb ph1 ph1b ph2 ph2b vbn phasegen
xca vdd vss elp eln op on vcm vrefh vrefl rst rstb exc excb ph1 ph1b ph2 ph2b vbn vbp vcn vcp chargeamp
xdm vdd vss op on v1 v2 sh shb sl slb demod
xlpf v1 v2 outp outn vss lpf

* wire estimate
cw1 rst vss 20f
cw2 rstb vss 20f
cw3 exc vss 20f
cw4 excb vss 20f
cw5 sh vss 20f
cw6 shb vss 20f
cw7 sl vss 20f
cw8 slb vss 20f
cw9 ph1 vss 20f
cw10 ph1b vss 20f
cw11 ph2 vss 20f
cw12 ph2b vss 20f
cw13 op vss 15f
cw14 on vss 15f
cw15 v1 vss 10f
cw16 v2 vss 10f
.ends
