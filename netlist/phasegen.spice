* phase generator and proof-mass driver

* switch-gate rail
* A switch's channel charge follows its gate's high level, and the part of it that stays
* differs a little between the halves, so a gate driven from vdd turns supply noise into a
* line with the excitation's sign. The NMOS gates of the resets, the samplers and the CMFB
* therefore swing to a rail held at 1.51 V from vrefh, which still regulates at the 20 mV tone's
* trough on a 1.62 V supply (87 mV of headroom at 1.60 V, ss, -40 C). tap and sense are joined
* outside, so that a bench can open the loop.
*
* To hold the rail, the pass gate must move with vdd by 1 + gds/gm of the pass device, about
* 1.2. The amplifier's own output follows vdd by the ratio of its pull-down's output resistance
* to the sum of both, so its load is short and its input pair long: that ratio then sits near
* what the pass device needs, and the loop only corrects the rest. The load is lvt because
* a standard PMOS diode at ss, -40 C takes about 1.15 V, which left the input pair's drain in
* triode at 1.62 V and the rail in dropout.
.subckt switch_rail vdd vss vrefh vbn vrst tap sense
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 unit, 4 uA
xinr gate vrefh tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L = 2 for output resistance and matching, its offset moves the rail level only
xinf mirror sense tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmir mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, see above
xout gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass vrst gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ lvt, in triode at 1.62 V: 107 mV across at ss, -40 C with the loop still at 43 dB
xrtop vrst tap vss sky130_fd_pr__res_high_po w=0.35 l=18.85 $ 1.15 V from 1.51 V, 75 kohm in all
xrbot tap vss vss sky130_fd_pr__res_high_po w=0.35 l=61.95

* Miller compensation: the pass gate is the dominant pole and the rail's 10 pF the second, with
* the zero moved into the left half-plane by the series resistor
xcc gatez vrst sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7 $ 0.7 pF, 4.7 MHz crossover at tt, 49 dB of rejection at 20 kHz
xrz gate gatez vss sky130_fd_pr__res_high_po w=0.35 l=43.2 $ 40 kohm, 66 degrees at ff_hot
xcl1 vss vrst vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 pF in six, holds the drivers' edge charge
xcl2 vss vrst vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcl3 vss vrst vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcl4 vss vrst vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcl5 vss vrst vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcl6 vss vrst vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends

.subckt phasegen vdd vss clk vrefh vrefl mass rst rstb exc excb sh shb sl slb ph1 ph1b ph2 ph2b vbn

* clock buffer
xck1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives six TGs and the reset gate
xck1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xck2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ and the 10 um reset NAND
xck2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divide by four, Johnson counter of two rising-edge flip-flops
* Every one of the four states is in the count, so any power-up state is a valid start.
* Each latch node has a weak keeper, because a dynamic node leaks away in 250 ns at ff, 85 C.
xm1n q2b ckb master1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 so it overrides the keeper at ss, 1.62 V
xm1p q2b ck master1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm1in master1b master1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load
xm1ip master1b master1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk1n master1 master1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the TG overrides it at ss, 1.62 V
xk1p master1 master1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n master1b ck slave1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1p master1b ckb slave1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1in q1 slave1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four loads
xs1ip q1 slave1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xk2n slave1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the TG overrides it at ss, 1.62 V
xk2p slave1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1in q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, select of the xor and the L-half gate
xq1ip q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2n q1 ckb master2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2p q1 ck master2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2in master2b master2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2ip master2b master2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk3n master2 master2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the TG overrides it at ss, 1.62 V
xk3p master2 master2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2n master2b ck slave2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2p master2b ckb slave2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2in q2 slave2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2ip q2 slave2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk4n slave2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the TG overrides it at ss, 1.62 V
xk4p slave2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2in q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2ip q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* half H is q1, latched at the falling edge
xltn q1 ckb latch vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltp q1 ck latch vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xltin excdb latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the xor select and the RC
xltip excdb latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xk5n latch excdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, the TG overrides it at ss, 1.62 V
xk5p latch excdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltjn excd excdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xltjp excd excdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* first clock-high interval of a half: q1 xor the latched half
xxan q1b excd first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the RC input is the only load
xxap q1b excdb first vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxbn q1 excdb first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxbp q1 excd first vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delays for break-before-make, from poly and MIM, so they hold over corners
* 2 to 4 ns each: the reset rises after the samplers open, the drives move after the reset falls
xrf first firstrc vss sky130_fd_pr__res_high_po w=0.35 l=86 $ 80 kohm
xcf firstrc vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 60 fF, tau 4.8 ns
xfd1n firstdb firstrc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum after the RC
xfd1p firstdb firstrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfd2n firstd firstdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the 10 um reset NAND
xfd2p firstd firstdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xre excd excrc vss sky130_fd_pr__res_high_po w=0.35 l=86 $ 80 kohm
xce excrc vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 $ 60 fF
xed1n excl_b excrc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum after the RC
xed1p excl_b excrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xed2n excl excl_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xed2p excl excl_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch-gate rail
xrail vdd vss vrefh vbn vrst railtap railtap switch_rail

* Gate levels: every NMOS switch gate (rst, sh, sl, ph1, ph2) swings to the rail, every PMOS
* switch gate (rstb, shb, slb, ph1b, ph2b) to vdd. An on PMOS's channel charge does not
* depend on its gate's high level, while an off PMOS gate 0.1 V under vdd leaks ten times more
* at 85 C, and a rail-high PMOS gate put the samplers at 2.8 nA at ff, 1.62 V, 85 C.

* reset
xrnn1 rstb ck rn_x vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.3 pF of reset PMOS gates on rstb
xrnn2 rn_x firstd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrnpa rstb ck vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrnpb rstb firstd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrin rst rstb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.93 pF of reset NMOS gates
xrip rst rstb vrst vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* excitation and proof-mass driver
xebn excb excl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 350 fF of driver gate
xebp excb excl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xean exc excb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the cancellation drive's 350 fF of gate
xeap exc excb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* With sources on vrefl and vrefh, a gate near mid-supply turns neither side on, so the driver
* breaks before it makes.
* The NMOS drives are wide, so that their resistance stays well under the references' own. Their
* gates swing to vdd against a source at vrefl, and at 20 um their resistance followed vdd enough
* to put a line with the excitation's sign into op - on at ff, 1.62 V, 85 C.
xdrn mass excb vrefl vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ lvt because its source sits at vrefl, 28 ohm at ss, 1.62 V, -40 C
xdrp mass excb vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 120 ohm at ss, 1.62 V, -40 C into 11.5 pF

* sampling phases of half H
xhnn1 shb q1 hn_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ samplers' PMOS gates and the phase logic on shb
xhnn2 hn_x excl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnpa shb q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhnpb shb excl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhin sh shb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.28 pF of sampler NMOS gates
xhip sh shb vrst vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling phases of half L
xlnn1 slb q1b ln_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn2 ln_x excl_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnpa slb q1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnpb slb excl_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlin sl slb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlip sl slb vrst vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB phases
* ph1 follows half H's sampling phase and ph2 half L's, so the two refresh sets swap every half.
xhjn ph1 shb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.52 pF of CMFB NMOS gates
xhjp ph1 shb vrst vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhkn ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 pF of CMFB PMOS gates
xhkp ph1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xljn ph2 slb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xljp ph2 slb vrst vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlkn ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlkp ph2b ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate
cw1 ck vss 10f
cw2 ckb vss 10f
cw3 q1 vss 10f
cw4 excl vss 10f
cw5 excb vss 10f
cw6 shb vss 10f
cw7 slb vss 10f
.ends
