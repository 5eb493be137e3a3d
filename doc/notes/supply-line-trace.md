# Where the 20 kHz supply line lives

## Design

A 20 mV, 20 kHz tone on vdd must leave 20 uV or less in outp - outn. Whatever repeats every half-period cancels in the demodulator, so only a part of op - on that follows the excitation and moves with vdd reaches the output. The plan splits the 20 uV into the reset's residue (5 uV), the input CM loop's residue on the cap corners' baseline (3 uV) and the mismatch path of the worst sample (8 uV).

## Failure

With the supply bench starting the divide-by-four in its worst state, the worst of the 30 tt mismatch samples reads 55.77 dB (32 uV), and 4 of the 30 are under 60 dB (signoff sim, extracted core, commit 155c9d0).

## Trace

The supply deck of a run was copied and run again with op, on, the inputs, icm, cmc, v1 and v2 saved. Each signal was read 10 ns before the samplers open at the end of every half, multiplied by the excitation's sign, and the 20 kHz line of that sequence was taken over the bench's five periods with a Hann window. A line in these products is what the demodulator keeps.

| signal, times the excitation's sign | ff_hot nominal, commit 86af8cd (schematic) | tt sample 10, commit 155c9d0 (extracted) |
|---|---|---|
| op - on | 18.5 uV | 42.6 uV |
| in+ - in- | 0.01 uV | 0.01 uV |
| (in+ + in-)/2 | 1.9 uV | 0.1 uV |
| (op + on)/2 | 0.8 uV | 5.8 uV |
| v1 - v2 | 16.6 uV | 31.5 uV |
| outp - outn (the row's figure) | 19.4 uV | 33.4 uV |

The inputs carry almost nothing at the sampling instants, so the input CM loop's residue and the reset's residue are not the path on these runs. The line is already in op - on, which with settled inputs means a charge that reaches Cf, or the output common mode, with the sign of the excitation and a size that follows vdd. The output common mode accounts for at most twice 5.8 uV. The rest has not been placed. Candidates still to be checked one by one are the clock lines that swing with the excitation (exc, excb, ph1, ph2, sh, sl), whose edges are vdd high and change direction from one half to the next, coupling into in- or op, and the CMFB's two refresh sets, which take turns with the halves.

## Sign and phase of the line

The line is the supply's and not the start-up's. On tt sample 16, the worst of the CI run of commit 2b2f594 (ngspice on signoff's flattened supply deck, schematic), the output line reads 22.65 uV with the tone, 22.97 uV with the tone's sign reversed, and 0.70 uV with no tone, and its phase turns by 180 degrees with the tone.

Each node was then read 10 ns before the samplers open and multiplied by the excitation's sign, as above, now keeping the line's phase. With op pinned by Cf, op - on = 2 (eln - Vcf - ocm), where Vcf = eln - op is the charge on Cf and ocm the output common mode, and the two parts add up to the figure in every run. Lines in uV, in phase with the tone:

| run | op - on | Vcf | ocm | icm | outp - outn |
|---|---|---|---|---|---|
| tt nominal | 15.1 | -5.3 | -2.2 | -1.8 | 8.7 |
| tt sample 16 | 38.5 | -13.1 | -6.0 | -10.4 | 22.6 |
| ff_hot nominal | -17.8 | 5.9 | 0.9 | -11.7 | 16.7 |

Both parts are set early in each half. The reset switches carry under 1.2 aC of line after the reset opens (0 V sources in series with both resets and both amplifiers' inputs, sample 16), and the differences between the halves stop moving 400 ns after the reset opens. So the line is the charge that the reset release leaves on the inputs, and the charge that the CMFB's switches leave on its sets.

## Which devices

Sample 16 was run again with the mismatch of one block turned off at a time (MC_MM_SWITCH = 0 as a parameter of that subcircuit, which keeps the random draws of every other device in place). The blocks that do not matter read 24.9 to 26.2 uV against 22.6 uV for the unchanged run, which is the spread of this comparison.

| mismatch off in | op - on | Vcf | ocm | outp - outn |
|---|---|---|---|---|
| none | 38.5 | -13.1 | -6.0 | 22.6 |
| phase generator | 29.2 | -8.3 | -6.3 | 16.9 |
| bias | 39.6 | -15.3 | -4.4 | 23.8 |
| CMFB capacitors | 40.2 | -14.0 | -6.0 | 23.8 |
| CMFB switches | 32.3 | -14.3 | -1.7 | 18.6 |
| OTA, input CM amplifier, resets, capacitor array or demodulator | 41.5 to 43.2 | -14.6 to -15.5 | -5.8 to -6.0 | 24.9 to 26.2 |

The reset is released by rst (0 to vdd) and rstb. The NMOS halves of the three resets carry a channel charge that grows with vdd (about 40 fC/V through the in+ reset at release, 0 V source in series), and the charge through the in+ reset at release differs between the halves by about 1 %. At release the halves differ only in the state of the proof-mass and cancellation drivers (NMOS on in one half, PMOS in the other), which we take to be why; that is not shown on its own, and 10 pF on both driven nodes made sample 16 worse. The phase generator's mismatch moves the edges and so that share. The CMFB's two refresh sets swap each half, so a difference between their switches' injection shows as an output CM that follows the excitation.

## Experiments

| change, on a copy of the flattened deck | tt nominal, outp - outn | sample 16, outp - outn |
|---|---|---|
| none | 8.7 | 22.6 |
| rst and rstb driven from an ideal 1.6 V rail | 8.6 (op - on -1.7) | 9.0 (op - on 3.9) |
| rst only from an ideal 1.6 V rail | 10.2 (op - on -4.2) | 12.0 (op - on 9.1) |
| rst edge five times slower | 13.7 | 10.2 |
| 10 pF from the proof mass and the cancellation drive to ground | 10.2 | 37.1 |
| CMFB capacitors twice the area | | 22.0 (sample 26: 20.6 against 22.1) |
| CMFB switches half the width | | 21.4 (sample 26: 16.3) |
| both | | 20.5 (sample 26: 19.1) |

With rst and rstb driven from an ideal 1.5 V rail, the level that a rail under the 1.62 V supply could give, the line falls at the outer corners too:

| run | outp - outn, today | ideal 1.5 V reset-gate rail |
|---|---|---|
| tt sample 16 | 22.6 uV (58.9 dB) | 8.3 uV (67.6 dB) |
| ff_hot nominal | 16.7 uV (61.6 dB) | 10.7 uV (65.5 dB) |
| ss_cold nominal | 6.4 uV (69.9 dB) | 5.5 uV (71.2 dB) |

The reset NMOS conduct less with 1.5 V on their gates, and their resistance at ss, 1.62 V, -40 C was not measured in these runs.

A reset gate swing that does not move with vdd removes most of the line in op - on. What stays at the output with it (about 8 uV at tt, mostly in quadrature with the tone) is a second path after the charge amplifier: the demodulator's and filter's common mode carries a 264 uV line, and part of it turns differential. The CMFB changes alone do not bring sample 16 under 20 uV.

## Fix

The switches' gate drivers now run from their own rail. The phase generator holds it at 1.6 V from vrefh with a one-stage error amplifier and an lvt PMOS pass device, Miller-compensated, with 10 pF on the rail (netlist/phasegen.spice). The resets, the samplers and the CMFB phases all swing to it, since the demodulator's samplers turned out to be the path that remained once the resets were on the rail: with only the resets moved, v1 - v2 kept 11.6 uV at ff_hot while op - on carried 1.1 uV. At 1.62 V the pass device is fully on and the rail sits about 10 mV under vdd, so every switch keeps the resistance it had at ss, 1.62 V, -40 C, and at that corner the rail follows vdd as the gates did before. The rail bench (bench/rail.sp) prints its level, loop gain, phase margin and rejection.

Copies of the flattened supply decks of the CI run of commit 2b2f594 with this phase generator, outp - outn:

| run | before | with the rail |
|---|---|---|
| tt nominal | 8.7 uV (67.3 dB) | 9.1 uV (66.8 dB) |
| tt sample 16 | 22.6 uV (58.9 dB) | 10.8 uV (65.4 dB) |
| tt sample 26 | 22.1 uV (59.1 dB) | 14.1 uV (63.0 dB) |
| ff_hot nominal | 16.7 uV (61.6 dB) | 10.0 uV (66.0 dB) |
| ss_cold nominal | 6.4 uV (69.9 dB) | 7.7 uV (68.3 dB) |

The supply bench's 30 tt samples with the rail (signoff sim, schematic, commit 990945e) read 59.80 dB at worst, on sample 9, which read 67.86 dB before; one sample of 30 is under 60 dB, against two before, and the nominal tt run reads 66.81 dB. Sample 9 keeps 10.8 uV of charge on Cf that follows vdd (op - on 26.2 uV), and 19.0 uV of its output line is in quadrature. Tying the reset PMOS wells to the rail as well made it worse (Cf 20.4 uV, output 32.1 uV), and with the samplers' and CMFB switches' wells on the rail too it read 24.0 uV, so the wells stay on vdd. With an ideal 1.611 V source in place of the rail, sample 9 reads 16.2 uV (61.8 dB): the rail's own 38 dB of rejection at 20 kHz (rail bench at tt) passes about 4 uV of it, and a rail with more loop gain at 20 kHz is the next step.

What remains is mostly in quadrature with the tone and is already in v1 - v2, so it is made in the demodulator or its load, and it is not traced yet. `make mismatch` on commit 51dd05b, before the rail, read 62.4 dB at worst at ss_cold and 53.6 dB at ff_hot, with 16 of the 30 ff_hot samples under 60 dB. On commit b788968, with the rail, it reads 61.5 dB at ss_cold and 56.2 dB at ff_hot, with 3 of 30 under (doc/mismatch.txt).

## Rail rejection at 20 kHz

The rail's rejection was limited by its error amplifier, not by the loop alone. To hold the rail, the pass gate must move with vdd by 1 + gds/gm of the pass device (1.19 at tt, because the lvt device at L = 0.5 has gds/gm of 0.185). With its input held, the five-transistor amplifier's output followed vdd by only about 0.7, the ratio set by the output resistances of its pull-down and its PMOS load, so the loop had to correct the difference and the rejection sat at 45 dB even at 1 kHz, against 50.5 dB of loop gain. A short load (W/L = 2/0.5) and a long input pair (8/2) bring that ratio close to what the pass device needs, and the rejection at 1 kHz rises to 65 dB. The Miller capacitor then went from 2 pF to 0.7 pF to put the crossover at 4.3 MHz, and the zero resistor from 10 to 40 kohm to keep the phase margin. The pass device is 22 um wide instead of 20 so that the dropout at ss, 1.62 V, -40 C stays under the 9.6 mV of before. The tail current stays at 4 uA: with 8 or 16 uA in the old amplifier, the rejection at 1 kHz fell to 38 and 25 dB.

A capacitor from the pass gate to vdd, meant to make the gate follow vdd above the amplifier's pole, lowered both the rejection and the phase margin (0.25 to 2 pF: 42.0 to 40.9 dB at 20 kHz, 64 to 48 degrees), so it was dropped.

Rail bench on commit fc36f86 (schematic). The corners at 1.62 V are in dropout, where the loop has no crossover and the rail follows vdd as before.

| corner | loop gain at 1 kHz | crossover | phase margin | rejection at 20 kHz | vdd minus rail |
|---|---|---|---|---|---|
| tt | 48.4 dB | 4.25 MHz | 75.9 deg | 48.5 dB (38.2 before) | 181.3 mV |
| ff_hot | 51.1 dB | 4.88 MHz | 66.4 deg | 51.5 dB (42.0 before) | 358.8 mV |
| fast_passives_high | 51.5 dB | 3.37 MHz | 76.4 deg | 46.7 dB (37.6 before) | 359.1 mV |
| ss_cold, slow_cold | dropout | | | 0.6 dB | 9.53 mV |
| slow_passives_low | dropout | | | 0.4 dB | 11.96 mV |
| fast_hot_low_supply | dropout | | | 1.6 dB | 13.01 mV |

Supply bench on commit fc36f86 (schematic; samples with /work/scratch/sample_run.sh on signoff's flattened deck, or the same deck with only the seed changed):

| run | commit 288bee9 | commit fc36f86 |
|---|---|---|
| tt nominal | 66.81 dB | 67.25 dB |
| ss_cold nominal | 68.3 dB | 68.62 dB |
| ff_hot nominal | 66.0 dB | 65.25 dB |
| tt sample 9 | 59.80 dB | 59.63 dB |
| ff_hot sample 6 | 56.18 dB | 69.87 dB |
| tt sample 16 | not run | 67.38 dB |
| tt sample 26 | not run | 65.59 dB |
| tt sample 1 | not run | 69.48 dB |

The channel bench at tt reads 198.0 mV of sensitivity and 0.687 mW, and the linearity bench 0.138 % at tt and 0.220 % at 1.62 V, 85 C, all unchanged in effect.

The new rail brings ff_hot sample 6 well over the limit, but not tt sample 9. Sample 9 was run again on copies of its flattened deck with the rail replaced:

| rail in the deck of tt sample 9 | outp - outn |
|---|---|
| the rail of commit fc36f86 | 59.63 dB |
| the same, its own mismatch off (MC_MM_SWITCH = 0 in switch_rail) | 59.01 dB |
| ideal 1.6187 V source | 62.28 dB |
| ideal 1.6187 V source plus the rail's 20 kHz ripple (-48.5 dB, leading the tone by 98 degrees) | 62.32 dB |
| the rail of commit fc36f86 with 20 pF more on it | 60.24 dB |
| the same with 60 pF more | 60.12 dB |

The rail's 20 kHz ripple does not matter on sample 9, and neither does the rail's own mismatch, so the gap that the ideal source closed there was not the rail's rejection, as assumed above. What is left between the rail and an ideal source is how it answers the drivers' edges: a stiffer rail gains 0.6 dB, and more capacitance beyond that gains nothing, so the loop's response to the edges is the next candidate (for example through the pass device's operating point, which moves with vdd). This has not been shown. Note that ff_hot nominal lost 0.75 dB with the new rail, whose faster loop also answers the edges differently.
