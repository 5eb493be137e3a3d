# Output headroom at ff, 1.62 V, 85 C with low passives

## Design

At the low cap corner Cf is 0.88 pF, so +-360 fF swings each OTA output +-0.41 V about the 0.9 V common mode, up to about 1.31 V. The folded cascode's PMOS side has vdd - 0.22 V on its folding nodes (set by the bias's pcascode resistor) and the PMOS cascode above the output.

## Failure

`make crossings` on commit c3c5c87 (schematic) ran the linearity bench at the four crossings. It read 0.106 % at ss, 1.62 V, -40 C; 0.115 % at ss, 1.62 V, -40 C with low passives; 0.072 % at ff, 1.98 V, 85 C with high passives; and 0.794 % at ff, 1.62 V, 85 C with low passives, against the 0.5 % row. At that crossing the two outer 90 fF steps were 190.6 and 189.8 mV where the inner ones were 200.3 to 202.3 mV. The settling bench there still moved 22 to 25 uV in the last 70 ns of the window, against under 3 uV at the other crossings, and the swing was 1591 mV against 1620 mV at ss with low passives.

## Cause

The settling bench with the OTA's inner nodes saved (same crossing, end of the settling window at +360 fF): the high output sat at 1.299 V and its folding node at 1.387 V, so the PMOS cascode had 88 mV across it, too little to stay saturated, and the loop gain collapsed at the top of the swing. The low side had 0.25 V across its NMOS cascode and 0.25 V on its sink. With vdd at 1.62 V the PMOS side keeps only 0.32 V for the folding source and the cascode, and at ff, 85 C the 12.9 uA bias current drops 0.233 V of that on the source.

## Fix

The output stack was rebudgeted on commit a9215d7 (schematic), and the input CM amplifier got NMOS cascodes. Both PMOS devices of the stack now run near weak inversion. There a device needs about five thermal voltages across it to reach its full output resistance, however low its saturation voltage reads, so at 85 C the two PMOS devices need most of the 0.31 V that the high output leaves them. We therefore cut the current that has to pass the cascode, and spent the rest on gm of the input pair.

| device | before | now |
|---|---|---|
| folding sources xm3, xm4 | 240/1, 120 uA | 1600/1 (80 fingers of 20), 100 uA |
| PMOS cascodes xm5, xm6 | 80/0.5, 40 uA | 320/1, 20 uA |
| sinks xm9, xm10 | 20/1, 40 uA | 10/1 in 5 um fingers, 20 uA |
| input pair xm1, xm2 | 40/0.5, 80 uA | 80/0.5, 80 uA |
| bias PMOS units (xmp1 to xmp3, xmpc1 to xmpc3) | 20/1 and 20/0.5 | 160/1 each, at the OTA's densities |
| pcascode resistor xr3 | 21 kohm | 11.2 kohm |

The sinks keep the bias unit's 5 um fingers, because the output branch current is the difference of the folding source and half the tail. With sinks of another length the branch ran at 25 uA in place of 20 and the PMOS cascode lost 35 mV of room. The drop on xr3 scales with the thermal voltage like the sources' saturation voltage, so their margin holds between 73 and 82 mV at every corner.

The headroom bench (signoff sim, schematic, commit a9215d7) now reads:

| corner | worst margin (mV), device | source vdsat (mV) | cascode vdsat (mV) | loop gain at +-0.41 V (dB) |
|---|---|---|---|---|
| tt | 78.0, folding source | 62.7 | 58.0 | 48.3 |
| ss_cold | 76.0, folding source | 48.5 | 42.3 | 47.0 |
| ff_hot | 81.9, folding source | 76.5 | 73.1 | 48.0 |
| slow_cold | 76.0, folding source | 48.5 | 42.3 | 47.0 |
| fast_hot_low_supply | 73.1, folding source | 76.1 | 73.1 | 40.4 |
| slow_passives_low | 76.1, folding source | 53.5 | 46.2 | 47.7 |
| fast_passives_high | 78.1, folding source | 70.0 | 67.3 | 46.8 |

The source's margin sits above the 30 to 50 mV that was first aimed for. We moved it there because the loop gain at the crossing is flat for 67 to 79 mV on the source and falls by 2 dB at 43 mV. The linearity bench at ff_hot with vdd = 1.62 V, 85 C reads 0.071 % (row nonlinearity_fast_low_supply, 0.5 % at most), and the settling bench at fast_hot_low_supply reads a swing of 1636 mV with 6.0 and 7.4 uV of movement in the last time constant.

An earlier attempt on a branch (folding sources 1320/0.5 at 110 uA, 10 or 20 uA output branches, input pair 360/0.5) met the row at 0.107 % with 39.3 dB of loop gain at the crossing, but read 58.0 dB on the supply bench at ff_hot before the switch-gate rail went in, and was not taken.

### Input CM loop

The sensing pairs' own output resistance held the input CM loop near 22 dB. NMOS cascodes now sit between the pairs and the mirror. Their gate is a dense lvt diode (1/3) fed 5 uA from a bias unit into each tail, so it follows the tails and keeps 0.16 to 0.26 V across the pairs. The tails went from 3 to 4 units to keep the pairs' current. The mirror's cascodes get their own bias (a 4/2 PMOS diode on one NMOS unit), because vcp now suits the OTA's low-density cascodes and would put the mirror in triode. The mirror itself is lvt. With regular PMOS its gate sat at vdd - 1.19 V at ss, -40 C, about 50 mV above the sources of the NMOS cascodes.

| corner | input CM loop at DC (dB) | phase margin (deg) | tau (ns) |
|---|---|---|---|
| tt | 49.2 | 89.8 | 38.9 |
| ss_cold | 48.6 | 90.0 | 42.1 |
| ff_hot | 48.4 | 89.0 | 34.6 |
| slow_cold | 48.6 | 90.0 | 42.1 |
| fast_hot_low_supply | 47.5 | 89.0 | 35.2 |
| slow_passives_low | 49.8 | 90.4 | 28.9 |
| fast_passives_high | 47.8 | 88.8 | 50.4 |

(loop bench, signoff sim, schematic, commit a9215d7). The differential loop reads 47.4 to 50.8 dB with 80 to 84 degrees of margin, and the output CM loop 57.7 to 61.3 dB with 98 degrees or more. The reset loop's margin fell from 74 to 55 degrees at tt and reads 46 degrees at slow_passives_low, because the larger folding nodes bring their pole down. It has no row, but it should be watched when the layout adds its capacitance.

### Supply rejection

The supply bench (signoff sim, schematic, commit a9215d7) reads 86.9 dB at tt and 74.6 dB at ff_hot, against 66.8 and 66.0 dB before, and 58.1 dB on ff_hot sample 6 (56.2 dB before). It falls at ss_cold to 49.8 dB (68.3 dB before) and on tt sample 9 to 58.8 dB (59.8 dB before), so this fix is not complete. We repeated the trace of the first attempt on these decks: ngspice on signoff's flattened deck, each node read 10 ns before each reset and multiplied by the excitation's sign, and the 20 kHz line taken with a Hann window over 40 to 290 us. Lines in uV, with the phase to the tone in degrees:

| signal, times the excitation's sign | ss_cold, commit 288bee9 | ss_cold, commit a9215d7 | tt sample 9, commit a9215d7 |
|---|---|---|---|
| op - on | 10.5 at -93 | 92.5 at 88 | 27.9 at 87 |
| (in+ + in-)/2 | 2.5 at -85 | 1.1 at 0 | 0.5 at -11 |
| in+ - in- | 0.02 | 0.00 | 0.00 |
| icm | 15.3 at -89 | 2.4 at 51 | 5.4 at -91 |
| (op + on)/2 | 0.7 at 71 | 1.5 at 12 | 2.6 at -84 |

The new input CM loop leaves less in the inputs and in icm than before, so the line comes from the output side, as in the first attempt. It is in quadrature with the tone and has the same phase in both failing runs, which points to a charge that follows the rate of change of vdd, or to a node with a time constant near the tone's period. The offset at ss_cold is -1.3 mV where tt reads -0.14 mV. The trace decks reproduce the bench figures (68.3, 49.8 and 58.8 dB). Two diagnostic runs at ss_cold with an ideal 50 pF from vbp or from vcp to vdd read 50.5 dB each, with 85 uV left in op - on, so neither bias line carries it. The path has not been placed yet.
