# Channel simulation rate

## Design

The plan allows 30 s of one core per 100 us of the whole channel at tt on the schematic.

## Failure

The first channel run took 112 s for the 130 us of the channel bench, 86 s per 100 us. The phase generator had 145 MOSFETs, more than the analog blocks together, and the integration was gear at default tolerances.

## Fix

The phase generator was redrawn with 84 MOSFETs, and the channel benches use trapezoidal integration with chgtol = 1e-13 and trtol = 10. Against a reference run at reltol = 1e-4 and chgtol = 1e-15, sensitivity moved by 0.03 % and offset by less than 0.1 mV. The channel bench at tt then took 36 s for 130 us, 28 s per 100 us.

The supply tone needs a tighter tolerance than this (see the supply bench note).
