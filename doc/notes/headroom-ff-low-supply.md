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

### Second attempt, not taken

The second attempt is kept in the history as commits ae29691 to 0823620 (netlists) and aee9503 (layout), merged into main without their changes. Both PMOS devices of the output stack run near weak inversion there. Such a device needs about five thermal voltages across it for its full output resistance, however low its saturation voltage reads, so at 85 C the two devices need most of the 0.31 V that the high output leaves them. The attempt therefore cuts the current through the cascode and spends the rest on the input pair's gm.

| device | today | second attempt |
|---|---|---|
| folding sources xm3, xm4 | 240/1, 120 uA | 1600/1 in 80 fingers of 20 um, 100 uA |
| PMOS cascodes xm5, xm6 | 80/0.5, 40 uA | 320/1, 20 uA |
| sinks xm9, xm10 | 20/1, 40 uA | 10/1 in the bias unit's 5 um fingers, 20 uA |
| input pair xm1, xm2 | 40/0.5, 80 uA | 80/0.5, 80 uA |
| bias PMOS units | 20/1 and 20/0.5 | 160/1, at the amplifier's densities |
| pcascode resistor xr3 | 21 kohm | 11.2 kohm |
| input CM amplifier | pairs into a cascoded PMOS mirror | NMOS cascodes on the pairs, their gate on a dense diode riding the tails, an lvt mirror with its own cascode bias |

On the schematic (signoff sim, commit 0823620) it meets what the repair asks for. The headroom bench keeps every output device 73 mV or more out of triode at +-0.41 V at every corner and crossing, with the sources' saturation voltage at most 76.5 mV and the loop gain at full scale 40.4 dB at ff, 1.62 V, 85 C with low passives and 46.8 to 48.3 dB elsewhere. The linearity bench there reads 0.071 % (row nonlinearity_fast_low_supply, 0.5 % at most). The input CM loop reads 47.5 to 49.8 dB at DC at every corner and crossing. Sensitivity is 198.05, 175.65 and 225.7 mV at tt, ss_cold and ff_hot, noise 1.41 aF/rtHz at tt, and the reset loop's phase margin fell from 74 to 55 degrees at tt and 46 degrees at slow_passives_low.

The layout (commit aee9503) draws the folding sources in two rows of 20 um fingers, because 40 um fingers put diffusion more than 15 um from a well tap (LU.3), and the new input CM devices around the existing rows. It passes DRC and LVS (signoff run signoff/chargeamp.toml --only drc,lvs) at 66,797 um2, 25 % more than today's cell, and the channel bench at tt on its extraction reads 196.57 mV and 0.665 mW.

It was not taken because of the supply bench. With the switch-gate rail of commit 1c705fc (commit fd9c9f2 holds both), the channel with the drawn core reads (supply bench, gear, 290 us, five periods from 40 us, ngspice on signoff's flattened deck with signoff's start-up file, fingers merged by multiplier):

| setting | tt | ss_cold | ff_hot |
|---|---|---|---|
| reltol = 1e-4, 50 ns step (CI's bench) | 58.22 dB, 0.61 mV | 39.02 dB, 2.97 mV | 64.54 dB, 1.01 mV |
| reltol = 1e-4, 1 ns step | 59.13 dB, 0.81 mV | 45.83 dB, 0.36 mV | 62.12 dB, 1.16 mV |
| reltol = 1e-5 | 68.63 dB, 0.91 mV | 42.83 dB, 0.70 mV | 61.61 dB, 1.30 mV |
| reltol = 1e-6 | 67.16 dB, 0.95 mV | 44.81 dB, 0.40 mV | 64.29 dB, 1.31 mV |

At ss_cold the line sits near 45 dB at every setting, so it is the circuit's and not the integrator's. On the schematic with the same rail the supply bench at ss_cold read 52.65 dB and -1.37 mV (CI's setting), and the schematic of commit 0823620 without the new rail read 49.8, 73.8 and 64.7 dB at reltol 1e-4, 1e-5 and 1e-6. A trace on the schematic at ss_cold (nodes read 10 ns before each reset, times the excitation's sign) put 92.5 uV of the line in op - on, 1.1 uV in the inputs' common mode and 2.4 uV on icm, in quadrature with the tone, so it comes from the output side and follows the rate of change of vdd. Ideal 50 pF from vbp or from vcp to vdd left it in place. The extraction puts 137 and 150 fF from vdd on the two folding nodes (the sources' drain junctions in their well) and 4.1 and 3.3 fF on elp and eln. The path is not found, so the row nonlinearity_fast_low_supply and the input CM loop gain stay in signoff/pending.

### Third attempt, not taken

The third attempt started from the second one's netlists and layout, unchanged (commits 0823620 and aee9503), and tested the hypothesis that its 45 dB at ss_cold on the drawn core came from the switch gates following vdd while the switch-gate rail is in dropout at 1.62 V. For exploration only, the rail was replaced by an ideal 1.5 V source in copies of the flattened supply decks. Every supply figure below is the supply bench at its converged setting (trapezoidal, reltol 1e-4, trtol 0.5), without mismatch samples, read by scripts/tone.tcl as CI reads it. The blocks around the charge amplifier are those of commit 92fbcb9. "Drawn" is the merged extraction of the second attempt's layout (make extracted).

| supply bench | schematic | drawn |
|---|---|---|
| ss_cold, present rail | 66.02 dB, -1.10 mV | 44.39 dB, 0.38 mV |
| ss_cold, ideal 1.5 V rail | 69.82 dB, -1.10 mV | 63.15 dB, 0.84 mV |
| ss_cold, present rail, wiring capacitors removed | | 60.95 dB, -1.11 mV |
| tt at 1.62 V | | 68.87 dB, 0.98 mV |
| tt | | 68.18 dB, 0.95 mV |
| ff_hot | 66.15 dB | 65.50 dB, 1.31 mV (66.70 dB with (a)) |
| ff, 1.62 V, 85 C (supply_rejection_fast_low_supply) | 56.99 dB, 0.32 mV | 57.78 dB, 1.45 mV (57.39 dB, 1.50 mV with (a)) |

(a) The layout with the folding sources' dummies split between the two drains (below).

The runs were `signoff sim signoff/mekchop.toml supply --corner CORNER --samples 0`, with `--schematic` for the schematic column and `--at vdd=1.62` for tt at 1.62 V. The ideal-rail and edited-netlist rows are `ngspice -b run.sp` on copies of those decks. The other benches below ran through signoff sim in the same way, and the crossings through bench/crossings.toml.

The regulated rail removes most of the line at ss_cold, so the hypothesis holds in part. The drawn core still sits 6.7 dB under its schematic with the ideal rail, and without the rail it loses 22 dB to the wiring capacitance, which couples the vdd-following gate lines into the amplifier.

The layout was also tried with the two rows of folding sources ending on opposite letters, so that foldn and foldp each carry two of the four end dummies (a copy of the layout script, DRC and LVS clean against the second attempt's netlists, not kept). It read worse at ss_cold: 37.94 dB with the present rail and 56.67 dB with the ideal one. Moving the same dummies by editing the merged netlist gave 41.29 dB. A few tens of femtofarads on foldp, the folding node that drives op, move the line by 3 to 6 dB, which pointed at the loops through op.

The other figures (schematic unless marked drawn):

| bench, corner | figure |
|---|---|
| headroom, every corner and crossing | every output device 73.1 mV or more out of triode at +-0.41 V, source saturation 76.5 mV at most |
| headroom, loop gain at full scale | 40.4 dB at ff, 1.62 V, 85 C with low passives, 46.8 to 48.3 dB elsewhere |
| linearity, drawn | 0.098 % at tt, 1.170 % at ss_cold (1.157 % on the schematic, 1.512 % drawn with the ideal rail), 0.099 % at ff_hot (a), 0.149 % at ff, 1.62 V, 85 C (a) |
| loop, ss_cold | differential 48.5 dB and 80.9 degrees (drawn 47.8 dB, 78.5 degrees), CM 98.4 degrees, input CM 48.6 dB at vcm, 47.6 dB at +0.28 V and 46.6 dB at -0.28 V (drawn 48.3, 47.4, 46.4 dB), 90.4 degrees |
| loop, reset (printed only), ss_cold | 49.0 degrees (drawn 42.9 degrees) at 7.1 MHz, against 67.3 degrees for the present netlists (drawn) |
| settling, ss_cold, +360 fF | reset residue 83.2 uV, against 1.6 uV for the present netlists and 10 uV in the plan |

The headroom bench runs the amplifier parts of bench/amplifier.spice, so its figures are the schematic's at every corner. The sensitivity (channel bench) was not run on this attempt. The loop bench now also prints the input CM loop's gain with icm held 0.28 V above and below vcm (icm_high_db, icm_low_db). With the present netlists (drawn) it reads 22.4 to 23.1 dB at vcm and 18.5 to 23.6 dB at the ends of the swing over tt, ss_cold and ff_hot.

#### Why it misses

The two PMOS do fit at ff, 1.62 V, 85 C, but the price is paid at ss_cold, where the attempt leaves the reset unsettled. During the reset the OTA sits in unity feedback through the Cf reset switch, and that loop crosses at about 7 MHz. The folding node on the op side carries the drains of 1600 um of folding source and the source of a 320 um cascode, and the cascode that drives it carries only 20 uA. Its pole therefore lands close to the crossover, and the reset loop keeps 49 degrees on the schematic and 43 degrees on the drawn core. The input difference at the end of the reset is 83 uV where the plan allows 10 uV. That residue carries the sign of the previous half's output, so the demodulator keeps it. The residue also depends on the switches' gate drive, which follows vdd while the rail is in dropout, and that is the supply line. Extra capacitance on the folding node (wiring, dummies) lowers the pole further, so the drawn core is worse than its schematic.

The nonlinearity at ss_cold is the amplifier's, not the rail's, because the ideal rail makes it worse (1.51 %). On the drawn core with the ideal rail the outermost step at -360 fF is the largest (171 mV against 149 to 157 mV for the others), and on the schematic the steps grow steadily from 152 mV at the negative end to 161 mV at the positive end. The unsettled reset is the likely cause, but it was not isolated: the residue was measured at +360 fF only, and the settling bench also put the output common mode 46 mV under vcm at the end of the window there (18 mV for the present netlists).

The conflict is the one the headroom paragraph of the plan describes. To leave 50 mV of margin at ff, 1.62 V, 85 C, both PMOS run near weak inversion at low current density, so the folding sources are wide and their drains load the folding node. For a source at a given density, its width scales with its current (half the tail plus the cascode's), while the cascode's gm scales with the cascode current alone, so the folding pole scales with the share of the source current that goes on to the cascode, times the source's current density. The present stack sends 40 of 120 uA through a 240 um source, and the second and third attempts send 20 of 100 uA through 1600 um. On that estimate the folding pole falls by roughly ten times, which is what the reset loop loses. A stack that fits would need a larger cascode share at the same density (for example a smaller input pair current, which costs the reset's gm at ss_cold), or a reset loop that crosses lower, and either has to be judged on the settling bench's reset residue at ss_cold before the supply bench.

The row nonlinearity_fast_low_supply is met by this stack (0.149 % drawn), but the attempt fails the nonlinearity row at ss_cold and the supply row at ss_cold on the drawn core with the present rail, so it was not taken. The input CM loop's 46 to 49 dB and the loop bench's new figures at the ends of the icm swing (icm_high_db, icm_low_db) are kept for the next attempt.
