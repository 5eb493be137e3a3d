# Layout offset from asymmetric coupling

## Design

An error whose sign follows the excitation is not cancelled by the demodulator (architecture, Operation). In the layout this means two things must be matched: the coupling of every net that switches with the excitation (cdrv, exc, ph1, ph2) into elp and into eln, and the parasitic capacitance of the CMFB's two refresh sets, which swap each half.

## Failure

With the capacitor units' contacts narrowed (layout-capacitance-across-cf.md), the extracted channel at tt read 9.5 mV at dC = 0, against 0.0 mV on the schematic.

## Cause

In the array, every unit's bottom-plate stub came down into the channel below it, crossing that channel's eln track and never an elp track. cdrv, which steps by Vp with the excitation, then coupled 3.75 fF more into eln than into elp, worth about 3.8 mV. The exc lines crossed the elp riser only.

With those two fixed (below) the channel still read 5.2 mV. We then ran the channel deck with one group of extracted capacitors at a time: the ones on elp and eln gave 0.1 mV, the other ones on op and on -0.1 mV, and the ones inside the CMFB 5.3 mV. One channel there carried all eleven refresh and sensing nets over the whole switch row, so the refresh nodes differed in length and neighbours, and their parasitics ranged from 12 to 16.5 fF on 100 fF caps. The set that refreshes in half H saw different charge sharing from the one in half L.

## Fix

- Array rows inside the ring alternate their stubs: up from odd rows, down from even ones. A stub going up crosses an elp track and one going down an eln track, and since the arrangement is point-symmetric every net crosses as many of one as of the other. cdrv now couples 0.39 fF more into eln than elp.
- The exc lines run on past the eln riser, so they cross both inputs.
- Each refresh capacitor sits over its own four switches (cells A1 B1 | B2 A2, mirrored about the axis), with its two nodes on short local lines. Sets A and B now match within 0.5 fF.

The channel then read 0.55 mV at tt, -2.59 mV at ss_cold and 3.78 mV at ff_hot at dC = 0, against 0.0, -2.80 and 3.30 mV on the schematic.
