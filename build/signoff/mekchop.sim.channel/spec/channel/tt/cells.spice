* The cells of bench channel
* bias
.subckt bias vdd vss vbn vbp vcn vcp
xmp1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc1 vbn vcp p1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc2 vbp vcp p2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnc1 vbn vcn n1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn1 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn2 vbp vbn resistor vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1 resistor vss vss sky130_fd_pr__res_high_po w=1 l=21.6
xmp3 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnc3 vcn vcn ncascode vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr2 ncascode vss vss sky130_fd_pr__res_high_po w=1 l=64
xr3 vdd pcascode vss sky130_fd_pr__res_high_po w=1 l=64
xmpc3 vcp vcp pcascode vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn4 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsp kick vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms vdd kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw1 vbn vss 20f
cw2 vbp vss 20f
cw3 vcn vss 20f
cw4 vcp vss 20f
.ends bias

* phasegen
.subckt phasegen vdd vss clk vrefh vrefl mass rst rstb exc excb sh shb sl slb ph1 ph1b ph2 ph2b
xck1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1n q2b ckb master1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1p q2b ck master1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1in master1b master1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1ip master1b master1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk1n master1 master1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk1p master1 master1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n master1b ck slave1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p master1b ckb slave1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1in q1 slave1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1ip q1 slave1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2n slave1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk2p slave1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1in q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1ip q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2n q1 ckb master2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2p q1 ck master2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2in master2b master2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2ip master2b master2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk3n master2 master2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk3p master2 master2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n master2b ck slave2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p master2b ckb slave2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2in q2 slave2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2ip q2 slave2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk4n slave2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk4p slave2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2in q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2ip q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltn q1 ckb latch vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltp q1 ck latch vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltin excdb latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltip excdb latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk5n latch excdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xk5p latch excdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltjn excd excdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltjp excd excdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xxan q1b excd first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxap q1b excdb first vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxbn q1 excdb first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxbp q1 excd first vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf first firstrc vss sky130_fd_pr__res_high_po w=0.35 l=86
xcf firstrc vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xfd1n firstdb firstrc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd1p firstdb firstrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfd2n firstd firstdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfd2p firstd firstdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xre excd excrc vss sky130_fd_pr__res_high_po w=0.35 l=86
xce excrc vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xed1n excl_b excrc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xed1p excl_b excrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xed2n excl excl_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xed2p excl excl_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrnn1 rstb ck rn_x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnn2 rn_x firstd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnpa rstb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnpb rstb firstd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrin rst rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrip rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xebn excb excl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xebp excb excl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xean exc excb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xeap exc excb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrn mass excb vrefl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdrp mass excb vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xhnn1 shb q1 hn_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnn2 hn_x excl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnpa shb q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnpb shb excl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhin sh shb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhip sh shb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhjn ph1 shb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhjp ph1 shb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhkn ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhkp ph1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn1 slb q1b ln_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn2 ln_x excl_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnpa slb q1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnpb slb excl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlin sl slb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlip sl slb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xljn ph2 slb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xljp ph2 slb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlkn ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlkp ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw1 ck vss 10f
cw2 ckb vss 10f
cw3 q1 vss 10f
cw4 excl vss 10f
cw5 excb vss 10f
.ends phasegen

* chargeamp
.subckt ota vdd vss inp inn op on cmc vbn vbp vcn vcp
xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=45.8 ps=57.25
xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=45.8 ps=57.25
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05
xm3 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=36.25 pd=274.8 ps=286.25
xm4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=36.25 pd=274.8 ps=286.25
xm5 on vcp foldn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05
xm6 op vcp foldp vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=91.6 ps=103.05
xm7 on vcn sinkn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
xm8 op vcn sinkp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
xm9 sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
xm10 sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=4.35 pd=22.9 ps=34.35
cw1 foldn vss 20f
cw2 foldp vss 20f
cw3 tail vss 10f
.ends ota

.subckt switch_small a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends switch_small

.subckt cmfb vdd vss op on vcm cmc ph1 ph1b ph2 ph2b vbn
xcc1 op cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcc2 on cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcsa1 topa1 bota1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsa2 topa2 bota2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsa1 op topa1 ph1 ph1b vdd vss switch_small
xsa2 on topa2 ph1 ph1b vdd vss switch_small
xsa3 cmc bota1 ph1 ph1b vdd vss switch_small
xsa4 cmc bota2 ph1 ph1b vdd vss switch_small
xsa5 vcm topa1 ph2 ph2b vdd vss switch_small
xsa6 vcm topa2 ph2 ph2b vdd vss switch_small
xsa7 vbn bota1 ph2 ph2b vdd vss switch_small
xsa8 vbn bota2 ph2 ph2b vdd vss switch_small
xcsb1 topb1 botb1 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcsb2 topb2 botb2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xsb1 op topb1 ph2 ph2b vdd vss switch_small
xsb2 on topb2 ph2 ph2b vdd vss switch_small
xsb3 cmc botb1 ph2 ph2b vdd vss switch_small
xsb4 cmc botb2 ph2 ph2b vdd vss switch_small
xsb5 vcm topb1 ph1 ph1b vdd vss switch_small
xsb6 vcm topb2 ph1 ph1b vdd vss switch_small
xsb7 vbn botb1 ph1 ph1b vdd vss switch_small
xsb8 vbn botb2 ph1 ph1b vdd vss switch_small
cw1 cmc vss 10f
.ends cmfb

.subckt switch_mid a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends switch_mid

.subckt icmfb vdd vss inp inn vcm icm rst rstb vbn vbp vcp
xm1 icm inp taila vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2 mir vcm taila vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm3 icm inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 mir vcm tailb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm5 taila vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm6 tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm7 mirs mir vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm8 icms mir vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm9 mir vcp mirs vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm10 icm vcp icms vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs1 vcm icm rst rstb vdd vss switch_mid
cw1 icm vss 20f
.ends icmfb

.subckt chargeamp vdd vss elp eln op on vcm vrefh vrefl rst rstb exc excb ph1 ph1b ph2 ph2b vbn vbp vcn vcp
xota vdd vss elp eln op on cmc vbn vbp vcn vcp ota
xcmfb vdd vss op on vcm cmc ph1 ph1b ph2 ph2b vbn cmfb
xicm vdd vss elp eln vcm icm rst rstb vbn vbp vcp icmfb
xcf op eln sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xci1 icm elp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xci2 icm eln sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcc1 cdrv elp sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcc2 cdrv eln sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xn1 cdrv exc vrefl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1 cdrv exc vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs1 eln op rst rstb vdd vss switch_mid
xs2 vcm elp rst rstb vdd vss switch_mid
xcd on vcm sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
cw1 elp vss 30f
cw2 eln vss 30f
cw3 op vss 20f
cw4 on vss 20f
cw5 cdrv vss 30f
.ends chargeamp

* demod
.subckt demod_switch a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends demod_switch

.subckt demod vdd vss op on v1 v2 sh shb sl slb
xsample_a op sample_a sh shb vdd vss demod_switch
xsample_c on sample_c sh shb vdd vss demod_switch
xshare_a sample_a v1 sl slb vdd vss demod_switch
xshare_c sample_c v2 sl slb vdd vss demod_switch
xsample_b on sample_b sl slb vdd vss demod_switch
xsample_d op sample_d sl slb vdd vss demod_switch
xshare_b sample_b v1 sh shb vdd vss demod_switch
xshare_d sample_d v2 sh shb vdd vss demod_switch
xcap_a sample_a vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcap_b sample_b vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcap_c sample_c vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcap_d sample_d vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xhold_1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xhold_2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
cwire_a sample_a vss 10f
cwire_b sample_b vss 10f
cwire_c sample_c vss 10f
cwire_d sample_d vss 10f
cwire_1 v1 vss 10f
cwire_2 v2 vss 10f
.ends demod

* lpf
.subckt lpf v1 v2 outp outn vss
xr_p v1 outp vss sky130_fd_pr__res_high_po w=1 l=920
xr_n v2 outn vss sky130_fd_pr__res_high_po w=1 l=920
xc_p outp vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc_n outn vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43
.ends lpf
