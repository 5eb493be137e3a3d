# Bench sensor: a behavioural ddt() overstated dC

## Design

The bench accelerometer needs a capacitance that changes during a run (dC steps and staircases).

## Failure

A B-source current of ddt(dC(t)·(vmass - velectrode)) gave 13.8 % more output than fixed capacitors of the same value in the same charge amplifier run (0.453 V against 0.398 V of op - on swing for 100 fF). ngspice differentiates that expression with a plain backward difference over the 2 ns edges.

## Fix

The moving part is a fixed 360 fF capacitor whose far plate is driven by a scaled copy of the electrode-to-mass voltage, so its charge is dC(t)·(vmass - velectrode) and ngspice integrates a real capacitor. It matched the fixed-capacitor run to 0.01 mV.
