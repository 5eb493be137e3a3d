* mid-rail transmission gates of the charge amplifier
* The PMOS wells stay on vdd: a well tied to the signal side forward-biases the far junction once
* the switch is open. Native NMOS halves were dropped because they leak nA when off at ff, 85 C.
* At 1.62 V and 85 C an lvt PMOS at L = 0.35 leaks about 28 pA per um of width with a side at
* vcm + S (1.31 V), so the reset PMOS are drawn longer: 0.4 um cuts that by four, 0.45 um by ten.

* in+ and icm resets to vcm
.subckt switch_vcm_reset a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ widened in place of the PMOS, since it adds no leakage at vcm + S
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 0.59 kohm worst (0.9 V) at ss, 1.62 V, -40 C; 0.35 nA off at ff, 1.62 V, 85 C
.ends

* Cf reset, across the signal
* Its release injects charge into in- against the in+ reset's into in+, and the difference lands
* on op - on through Cf. More NMOS pushes op - on up and more PMOS down: at these sizes it stays
* within -4 to +27 mV over the corners and crossings (reltol = 1e-5), about a third less than
* with the earlier three equal 16/32 um gates. A Cf reset of 16/32 um at L = 0.4 read -27 mV at ff_hot.
.subckt switch_cf_reset a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sets the injection balance against the in+ reset
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.45 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1.14 kohm worst at ss, 1.62 V, -40 C; 0.09 nA off at ff, 1.62 V, 85 C
.ends

.subckt switch_small a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB and bias nodes, 5 kohm budget
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3.4 kohm worst at ss, 1.62 V, -40 C
.ends
