* mid-rail transmission gates of the charge amplifier
* The PMOS wells stay on vdd: a well tied to the signal side forward-biases the far junction once
* the switch is open. Native NMOS halves were dropped because they leak nA when off at ff, 85 C.

.subckt switch_mid a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ carries the low end
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mid-rail and up, 0.8 kohm worst at ss, 1.62 V, -40 C: the reset must settle 20 time constants, since its residue follows the excitation
.ends

.subckt switch_small a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB and bias nodes, 5 kohm budget
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3.4 kohm worst at ss, 1.62 V, -40 C
.ends
