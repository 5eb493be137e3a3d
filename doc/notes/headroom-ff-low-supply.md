# Output headroom at ff, 1.62 V, 85 C with low passives

## Design

At the low cap corner Cf is 0.88 pF, so +-360 fF swings each OTA output +-0.41 V about the 0.9 V common mode, up to about 1.31 V. The folded cascode's PMOS side has vdd - 0.22 V on its folding nodes (set by the bias's pcascode resistor) and the PMOS cascode above the output.

## Failure

`make crossings` on commit c3c5c87 (schematic) ran the linearity bench at the four crossings. It read 0.106 % at ss, 1.62 V, -40 C; 0.115 % at ss, 1.62 V, -40 C with low passives; 0.072 % at ff, 1.98 V, 85 C with high passives; and 0.794 % at ff, 1.62 V, 85 C with low passives, against the 0.5 % row. At that crossing the two outer 90 fF steps were 190.6 and 189.8 mV where the inner ones were 200.3 to 202.3 mV. The settling bench there still moved 22 to 25 uV in the last 70 ns of the window, against under 3 uV at the other crossings, and the swing was 1591 mV against 1620 mV at ss with low passives.

## Cause

The settling bench with the OTA's inner nodes saved (same crossing, end of the settling window at +360 fF): the high output sat at 1.299 V and its folding node at 1.387 V, so the PMOS cascode had 88 mV across it, too little to stay saturated, and the loop gain collapsed at the top of the swing. The low side had 0.25 V across its NMOS cascode and 0.25 V on its sink. With vdd at 1.62 V the PMOS side keeps only 0.32 V for the folding source and the cascode, and at ff, 85 C the 12.9 uA bias current drops 0.233 V of that on the source.

## Fix

Not taken yet; the row nonlinearity_fast_low_supply is listed in signoff/pending. The headroom bench (bench/headroom.sp, the OTA with its outputs forced to +-0.41 V about vcm) shows the case on the current netlists at ff_hot with vdd = 1.62 V (signoff sim, schematic, commit a3aa38e): the PMOS cascode of the high output is 50.7 mV inside triode, with 131 mV of saturation voltage, the folding source 153 mV, and the differential loop gain at that swing is 13.7 dB against 40 dB.

### First attempt, not taken

A rebudgeted stack was tried on a branch: the folding sources 1320/0.5 with 66 fingers at 110 uA, the PMOS cascodes 320/1, the NMOS cascodes 160/1, the output branch at 20 uA instead of 40, the input pair 360/0.5 at 90 uA, the bias units re-ratioed to match with a 9.4 kohm pcascode resistor, and a cascoded input CM amplifier. On the schematic it met this row (0.107 %), kept every output device 42 mV or more out of triode at full swing with 39.3 dB of loop gain at this crossing and 45 dB or more elsewhere, and raised the input CM loop to 48 dB (offset at ff_hot 0.08 mV instead of 2.96 mV). It was not taken, because the supply bench at ff_hot read 58.0 dB on it (supply bench from the worst divide-by-four state, schematic), where the current netlists read 60.2 dB, and the supply row must not fall. A trace of the 20 kHz line at the end of each half (op - on times the excitation's sign), on an earlier version of the attempt with a 10 uA output branch (57.8 dB), put 26 uV in op - on and only 0.6 uV in the inputs' common mode, so the line comes from the output side of the amplifier, not from the input CM residue. The next attempt starts from that trace.
