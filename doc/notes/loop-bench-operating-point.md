# Loop bench: operating point lost with the cascoded input CM amplifier

## Design

The loop, noise and headroom benches share bench/amplifier.spice, the charge amplifier of half H with its loops opened by series sources. The clocked circuit sets the DC levels of its floating nodes (in+, in-, icm, the CMFB control) every half, so the bench has to set them some other way before each AC analysis.

## Failure

With the input CM amplifier cascoded (48 dB instead of 23 dB), the operating points of the bench became unreliable. At ss_cold and at ss with low passives Newton failed, gmin and source stepping failed, and ngspice fell back on a transient start that ended with vbp near 0 V, vcn at vdd and both outputs near 0.83 V. The AC analysis that followed printed plausible-looking margins of a dead amplifier. Which corner failed changed with tiny edits such as a 10 mV change of the output offset.

Where Newton did converge, the 1 Gohm paths let icm drift: at ff, 1.62 V, 85 C the icm node sat at 1.32 V, held there by a few hundred pA of switch leakage through 1 Gohm, while the inputs stayed at vcm.

## Cause

The DC levels were set by 1 Gohm resistors (icm to each input, op to in-, the CM reference to cmc). With a high-gain loop closed through them, the Jacobian mixes 1 nS with mS conductances, and the solve went astray. The same paths also turned pA of leakage into hundreds of mV. The plain resistors were the problem, not the starting guess: `.nodeset` on the bias nodes alone, KLU, or more gmin steps each fixed some corners and broke others.

## Fix

Each DC path is now 1 Mohm behind a 1 MH inductor. At DC this is 1 Mohm, which keeps the solve well conditioned and the leakage drop under 1 mV. Over the AC range (1 kHz and up) the inductor is open, and the loop bench reads the same figures as with 1 Gohm on the first cut's netlists (within 0.1 dB and 0.1 degree at the three corners and the crossings). A `.nodeset` puts in+, in-, icm, op and on at vcm, and `itl1` is raised to 1000.

Each operating point is also checked before its AC analysis: op within 50 mV of its target, on and icm near vcm, vbp at least 0.3 V below vdd. A bad point is solved again with the output offset source moved by 1 uV, up to four times. The benches print `*_retries`; none was needed in the runs recorded in doc/crossings.txt. If all tries fail, the loop bench prints a zero phase margin so that the row fails.

## On the drawn cell

The loop and noise benches now run on the chargeamp cell as signoff hands it over, the extraction in the channel configuration (scripts/open_loops.tcl opens the same three loops by moving the gates of the devices it finds by their nets). In the cell runs at tt and ff_hot the first Newton solve fails ("Dynamic gmin stepping failed") and true gmin stepping then converges, with no transient fallback. That point agrees within about 1e-9 V with a version of the deck that converges directly, and the loop deck's level check passes with no retry at every corner. The trigger is the cell's own cancellation drive on cdrv, which the old parts-built bench fed through 50 ohm instead. The noise deck does not check its operating point.
