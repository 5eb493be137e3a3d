# Demodulator switch: native NMOS leaks when off

## Design

Each of the eight demodulator switches is a transmission gate. Its on-resistance must stay at or below 5 kohm over 0.54 to 1.26 V at ss, 1.62 V, -40 C. Its off-leakage must stay at or below 10 pA at ff, 1.98 V, 85 C, because a sampling capacitor of 0.89 pF holds its sample for about 1 us before it shares it (10 pA for 1 us is 11 uV).

## Failure

The first gate paired a native `sky130_fd_pr__nfet_03v3_nvt` (W = 4, L = 0.5) with an lvt PMOS. Its on-resistance was fine (0.41 to 0.66 kohm at ss_cold), but at ff_hot the native device leaked 8.1 nA with 0.54 V on one side and 0.9 V on the other, and 17 nA with 0.54 V against 1.26 V. That is about 800 times the target and would move a held sample by roughly 9 mV.

## Cause

The native threshold sits near zero. With its gate at 0 V the device sees only -0.54 V of gate drive at the bottom of the range, which is not enough to turn it off at 85 C.

## Fix

Both halves are now lvt devices: `sky130_fd_pr__nfet_01v8_lvt` W = 4, L = 0.15 and `sky130_fd_pr__pfet_01v8_lvt` W = 8, L = 0.35, with the PMOS well on vdd. The switch testbench (`bench/switches.sp`) gives:

| corner | worst on-resistance | off-leakage |
|---|---|---|
| tt | 0.96 kohm | 0.004 pA |
| ss_cold | 3.41 kohm (near 0.85 V) | 0.001 pA |
| ff_hot | 0.60 kohm | 1.4 pA |

The worst point at ss_cold lies between 0.72 and 1.08 V, where the NMOS has nearly stopped conducting and the PMOS works against its body effect. The testbench sweeps in 20 mV steps so this point is not missed.

## Open at low supply

At ff, 1.62 V, 85 C (the fast and hot crossing at low supply) the same switch leaks 48.7 pA, above the 10 pA target. The PMOS gate then sits only 0.36 V above a 1.26 V signal, which is not enough to turn the lvt device fully off. The effect on the demodulator is small: about 55 uV on a held sample at full scale, and `bench/demod_block.sp` at that crossing reads a gain of 0.9993 to 1.0017 and an offset sigma of 0.12 mV over 30 mismatch samples. An lvt PMOS of W = 12, L = 0.5 leaks 3.9 pA there but reaches 5.6 kohm near 0.88 V at ss_cold, and a W = 16, L = 0.5 device (not simulated) would give up most of the on-resistance margin and nearly triple the gate area, and so the injection. We left the switch as it is and list this case as unmet.
