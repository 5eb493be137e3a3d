# Output CM error that followed the excitation

## Design

A single Cf closes the loop from op to in-, so op is pinned by the charge on Cf and on takes up whatever common-mode error the CMFB leaves: on = 2·CM - op. Any CM error that differs between the two halves therefore lands in op - on with the sign of the excitation, and the demodulator keeps it as offset.

## Failure

The first CMFB had one refresh set. Its sensing pair saw a refresh capacitor across it in half H (ph1) and none in half L, and the ph1 switches injected into op, on and cmc only at the start of H. At tt with dC = 0, on sat 22 mV lower in H than in L, and the channel read 13 to 14 mV of offset (trapezoidal and gear runs of the channel bench at default tolerances) against the 15 mV limit for mean plus three sigma.

## Fix

The CMFB is double-sampled: two refresh sets swap each half, so the outputs see the same capacitors and the same switch injection in both halves. The same run then gave op - on of 11.6 mV in H and 11.1 mV in L, and the channel bench read -0.05 mV of offset at tt.
