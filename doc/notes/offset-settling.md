# Supply bench: the offset was read before the output settled

## Design

The supply bench gives two figures at dC = 0: the offset, averaged over a window before the supply tone starts, and the tone rejection. The offset row takes the mean and three sigma of the 30 mismatch samples at tt.

## Failure

The first bench read the offset from 20 to 40 us and started the tone at 40 us. Averaging the output over each 10 us frame of mismatch samples at ff_hot (signoff sim, supply, ff_hot, commit 90dc8f2) showed the output still moving in that window: one sample read 4.74 mV in its first frame and settled to 3.22 mV, another read 2.58 mV and settled to 4.01 mV. The 20 to 40 us average was up to 1.5 mV away from the settled offset, in either direction, so the offset's three sigma came from partly settled outputs.

## Cause

From power-up the channel's differential output creeps to its offset over about 60 us, far slower than the 1.7 us output filter, so the filter's start level is not the cause. The slow part has not been traced to a node; the likely one is a storage capacitor that a switched-capacitor loop (the CMFB or the input CM loop) charges a step per cycle.

## Fix

The offset is read from 50 to 70 us, where successive 10 us frames of those samples are within about 50 uV of the settled offset, and the tone starts at 70 us. The tone keeps one period of lead-in and the specification's five measured periods, now from 120 us, so the bench runs 370 us instead of 340 us. A window of two periods would have read within 1 dB of five on the same samples and saved a third of the bench's time, but the specification measures over five tone periods.
