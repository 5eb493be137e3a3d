# Demodulator switch: PMOS well tied to the signal

## Design

A PMOS whose n-well is tied to its own source has no body effect, which helps a transmission gate at mid-rail when the supply is low. We tried this for the demodulator switches, with the well on the signal side (`a`) of the switch.

## Failure

With the switch open, the drain junction on the far side (`b`) forward-biases whenever `b` sits above `a`. The switch testbench measured 6.2 uA at ff_hot and 2.9 nA at ss_cold with `a` at 0.54 V and `b` at 1.26 V, and 1.2 nA at ff_hot with 0.36 V across.

## Cause

In the demodulator the voltage across an open switch reaches twice the signal (up to about 0.8 V at full scale), because a sampling capacitor holds one half's output while the amplifier output has moved to the other half's value. Neither side of the switch is always the higher one, so no fixed well tie on a signal node is safe.

## Fix

The well is tied to vdd. The lvt PMOS then loses some drive at mid-rail through body effect, so it is 8 um wide, which keeps the worst on-resistance at ss_cold at 3.4 kohm. Switching the well between the signal and vdd would recover the drive, but it needs two more devices a switch and was not needed to meet 5 kohm.
