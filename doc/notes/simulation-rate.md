# Channel simulation rate

## Design

The plan allows 30 s of one core per 100 us of the whole channel at tt on the schematic.

## Failure

The first channel run took 112 s for the 130 us of the channel bench, 86 s per 100 us. The phase generator had 145 MOSFETs, more than the analog blocks together, and the integration was gear at default tolerances.

## Fix

The phase generator was redrawn with 84 MOSFETs, and the channel benches use trapezoidal integration. Runs of the channel bench at tt on the final circuit, four at a time on this machine:

| options | sensitivity | time for 130 us |
|---|---|---|
| gear, reltol = 1e-4 (reference) | 197.82 mV | 3.0 min |
| gear, defaults | 197.86 mV | 72.7 s |
| trap, defaults (used) | 197.71 mV | 46.5 s |
| trap, chgtol = 1e-13 | 198.26 mV | 34.3 s |
| trap, chgtol = 1e-13, trtol = 10 | 202.87 mV | 36 s (run alone) |

The benches use trapezoidal integration at default tolerances: 36 s per 100 us, still 20 % over the plan's rate. The faster settings were rejected because they moved the sensitivity by 0.2 to 2.5 %, which the drift row (+-2 %) cannot afford. An earlier version of the circuit had agreed with the reference at trtol = 10, so the last setting looked safe until this comparison. The remaining way to the plan's rate is fewer devices, mainly in the phase generator and the CMFB switches.

The supply tone needs a tighter tolerance still (see the supply rejection note).
