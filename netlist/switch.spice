* mid-rail transmission gates of the charge amplifier
* The PMOS wells stay on vdd: a well tied to the signal side forward-biases the far junction once
* the switch is open. Native NMOS halves were dropped because they leak nA when off at ff, 85 C.
* At 1.62 V and 85 C an lvt PMOS at L = 0.35 leaks about 28 pA per um of width with a side at
* vcm + S (1.31 V), so the reset PMOS are drawn longer: 0.4 um cuts that by four, 0.45 um by ten.
* The NMOS gates swing to the 1.51 V switch-gate rail, the PMOS gates to vdd. With 1.51 V on its
* gate an lvt NMOS stops conducting near 0.8 V at ss, -40 C, where the PMOS still works against
* its body effect, so both halves are wider than they were with the gates on vdd. Leakage sets
* the PMOS width, and the NMOS takes the rest.

* in+ and icm resets to vcm
.subckt switch_vcm_reset a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=126 l=0.15 ad=36.54 as=36.54 pd=252.58 ps=252.58 $ widened in place of the PMOS, since it adds no leakage at vcm + S
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.4 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ 0.60 kohm worst (near 0.8 V) at ss, 1.62 V, -40 C; 0.82 nA off at ff, 1.62 V, 85 C
.ends

* Cf reset, across the signal
* Its release injects charge into in- against the in+ reset's into in+, and the difference lands
* on op - on through Cf. More NMOS pushes op - on up and more PMOS down. Both halves were scaled
* by the same factors as the in+ reset's (8/3 NMOS, 7/3 PMOS) when the gates moved to the rail,
* which keeps that balance. Before, at 32/32 um, it stayed within -4 to +27 mV over the corners
* and crossings (reltol = 1e-5).
.subckt switch_cf_reset a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=85 l=0.15 ad=24.65 as=24.65 pd=170.58 ps=170.58 $ sets the injection balance against the in+ reset
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=0.45 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 1.24 kohm worst at ss, 1.62 V, -40 C; 0.22 nA off at ff, 1.62 V, 85 C
.ends

.subckt switch_small a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ CMFB and bias nodes, 5 kohm budget
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4.3 kohm worst at ss, 1.62 V, -40 C
.ends
