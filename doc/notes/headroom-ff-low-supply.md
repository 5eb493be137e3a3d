# Output headroom at ff, 1.62 V, 85 C with low passives

## Design

At the low cap corner Cf is 0.88 pF, so +-360 fF swings each OTA output +-0.41 V about the 0.9 V common mode, up to about 1.31 V. The folded cascode's PMOS side has vdd - 0.22 V on its folding nodes (set by the bias's pcascode resistor) and the PMOS cascode above the output.

## Failure

`make crossings` on commit c3c5c87 (schematic) ran the linearity bench at the four crossings. It read 0.106 % at ss, 1.62 V, -40 C; 0.115 % at ss, 1.62 V, -40 C with low passives; 0.072 % at ff, 1.98 V, 85 C with high passives; and 0.794 % at ff, 1.62 V, 85 C with low passives, against the 0.5 % row. At that crossing the two outer 90 fF steps were 190.6 and 189.8 mV where the inner ones were 200.3 to 202.3 mV. The settling bench there still moved 22 to 25 uV in the last 70 ns of the window, against under 3 uV at the other crossings, and the swing was 1591 mV against 1620 mV at ss with low passives.

## Cause

The settling bench with the OTA's inner nodes saved (same crossing, end of the settling window at +360 fF): the high output sat at 1.299 V and its folding node at 1.387 V, so the PMOS cascode had 88 mV across it, too little to stay saturated, and the loop gain collapsed at the top of the swing. The low side had 0.25 V across its NMOS cascode and 0.25 V on its sink. With vdd at 1.62 V the PMOS side keeps only 0.32 V for the folding source and the cascode, and at ff, 85 C the 12.9 uA bias current drops 0.233 V of that on the source.

## Fix

Not taken yet; the case is listed in signoff/pending. The ways open are a smaller drop on the folding sources (a wider source device with the bias re-ratioed, since the drop now sits 95 mV above saturation at this crossing) or an output common mode a little below 0.9 V so that the two sides share the 0.1 V of slack that the NMOS side has. Each of them moves the supply rejection at ff_hot, which has the least margin of the rows (62.3 dB), so the fix needs the supply bench at every corner.
