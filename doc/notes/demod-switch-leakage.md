# Demodulator switch: native NMOS leaks when off

## Design

Each of the eight demodulator switches is a transmission gate. Its on-resistance must stay at or below 5 kohm over 0.54 to 1.26 V at ss, 1.62 V, -40 C. Open, at 85 C and 1.62 or 1.98 V, with S or 2S across (S = 0.41 V), its off-leakage must stay at or below 300 pA. It sits across the signal, so its leakage follows the sign of S, and a sampling capacitor of 0.89 pF holds its sample for about 1 us before it shares it (300 pA for 1 us is 0.34 mV).

## Failure

The first gate paired a native `sky130_fd_pr__nfet_03v3_nvt` (W = 4, L = 0.5) with an lvt PMOS. Its on-resistance was fine (0.41 to 0.66 kohm at ss_cold), but at ff_hot the native device leaked 8.1 nA with 0.54 V on one side and 0.9 V on the other, and 17 nA with 0.54 V against 1.26 V. That is 27 times the 300 pA limit and would move a held sample by roughly 9 mV.

## Cause

The native threshold sits near zero. With its gate at 0 V the device sees only -0.54 V of gate drive at the bottom of the range, which is not enough to turn it off at 85 C.

## Fix

Both halves are now lvt devices: `sky130_fd_pr__nfet_01v8_lvt` W = 4, L = 0.15 and `sky130_fd_pr__pfet_01v8_lvt` W = 8, L = 0.35, with the PMOS well on vdd. The switch testbench (`bench/switches.sp`) gives:

| corner | worst on-resistance | off-leakage at 85 C, 1.62 V | at 85 C, 1.98 V |
|---|---|---|---|
| tt | 0.96 kohm | 17.7 pA | 1.4 pA |
| ss_cold | 3.41 kohm (near 0.85 V) | 2.6 pA | 1.4 pA |
| ff_hot | 0.60 kohm | 229 pA | 1.4 pA |

The worst point at ss_cold lies between 0.72 and 1.08 V, where the NMOS has nearly stopped conducting and the PMOS works against its body effect. The testbench sweeps in 20 mV steps so this point is not missed.

## Low supply

At ff, 1.62 V, 85 C the PMOS gate sits only 0.31 V above a side at vcm + S (1.31 V), which is not enough to turn the lvt device fully off. The switch leaks 229 pA there, under the 300 pA limit. `bench/demod_block.sp` at that crossing reads a gain of 0.9993 to 1.0017 and an offset sigma of 0.12 mV over 30 mismatch samples. An lvt PMOS of W = 12, L = 0.5 leaks 3.9 pA there but reaches 5.6 kohm near 0.88 V at ss_cold, so the switch stays as it is.
