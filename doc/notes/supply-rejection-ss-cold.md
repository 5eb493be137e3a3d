# Supply rejection at ss, 1.62 V, -40 C

## Design

At the cap corners the MIM cancellation pair no longer matches the sensor's 5 pF (5.59 pF at cap high), so every excitation edge puts a common-mode charge e·Vp on the inputs, with the sign of the excitation. The input CM loop returns the inputs to vcm, and what it leaves moves op through Cf and so follows the excitation into the output.

## Failure

The first CI run read 49.3 dB of rejection of the 20 mV, 20 kHz supply tone at ss_cold against 60 dB, with 66 dB at tt and ff_hot. The line was a clean 68 uV sinusoid at the tone's frequency. Two checks placed it: a run at a tighter tolerance (trapezoidal, reltol = 1e-4, chgtol = 1e-15) read 49.2 dB, so it is no numerical artefact, and the same ss_cold run with the nominal cap corner (e = 0) read 74.1 dB.

Earlier, the supply bench at the channel benches' tolerances had read 48.7 dB at tt where a gear run at reltol = 1e-4 read 69.6 dB, so the supply and fold benches run gear at reltol = 1e-4.

## Cause

The input CM amplifier had a plain PMOS mirror load, so its gain, and with it the residue that the loop leaves of the e·Vp step, moved with vdd.

## Fix

The mirror is cascoded from vcp and the sensing pair is L = 1, and the input reset switches are twice as wide (0.8 kohm at ss_cold), so the reset settles about 20 time constants. The supply bench at ss_cold (signoff sim, no mismatch) read 65.8 dB with the cascode alone and 72.0 dB with both. A larger Ci pair (4 pF) did not help (49.4 dB with the cascode), and the wider switches alone did not either (48.6 dB).
