# Where the 20 kHz supply line lives

## Design

A 20 mV, 20 kHz tone on vdd must leave 20 uV or less in outp - outn. Whatever repeats every half-period cancels in the demodulator, so only a part of op - on that follows the excitation and moves with vdd reaches the output. The plan splits the 20 uV into the reset's residue (5 uV), the input CM loop's residue on the cap corners' baseline (3 uV) and the mismatch path of the worst sample (8 uV).

## Shares at the output

The 20 uV at the output are now split five ways, and the trace reads each share on its own. Every figure below is a 20 kHz line at outp - outn, in uV, from the supply deck at its converged setting (trapezoidal, reltol 1e-4, trtol 0.5), on the extracted core.

| share | budget | how it is read |
|---|---|---|
| signed op - on | 6 uV | line of the excitation's sign times op - on at the reads, times 0.7 |
| demodulator injection | 4 uV | output line less the output line of an ideal copy of the demodulator (copy 0), as phasors |
| hub ADC fold | 4 uV | half of copy 0's output line less copy 1's, whose ADC window is one half-period later |
| reset residue | 3 uV | change of the first share, as phasors, when the clock's duty goes from 50 to 45 % |
| input CM residue | 3 uV | twice the line of the sign times (in+ + in-)/2 at the reads, times 0.7 |

A read is taken 10 ns before the samplers of the ending half open, that is before the falling edge of sh (end of half H, sign +1) or sl (end of half L, sign -1). The line is taken through a Hann window over the bench's five tone periods (40 to 290 us), and phases are against the tone on vdd. The factor 0.7 is the output filter's gain at 20 kHz. The sharing y <- (y + s)/2 adds 0.98 at 20 kHz, which we take as 1. Shares 4 and 5 are parts of op - on, so they are already inside share 1.

The trace deck (bench/supply_trace.sp) is the supply deck with two extra copies of the demodulator. Each copy takes op and on through unity buffers, has switches without channel charge, the same MIM capacitors, the library's filter and its own copy of the hub ADC. Copy 0 tracks with the hub ADC and copy 1 tracks 1 us later. A 1 us shift reverses the excitation's sign at the ADC's samples, so the fold changes sign in copy 1 and everything else stays. By construction the output line is the phasor sum of the copies' mean (signed op - on through the real filter, printed as ideal_out_uv), the fold and the demodulator's share. The copies' samplers open 12 ns before every rising clock edge. A first version opened them with sh, and they then kept the few mV that the real samplers' channel charge puts on op and on as they open. At tt that showed up as 2.7 uV of demodulator share that the real holds never see.

Note that v1 - v2 is already demodulated and must be read without the sign. Times the sign it shows the 500 kHz ripple's sidebands instead (132 uV at tt, against 7.8 uV read unsigned).

### Running it

`make trace` runs the four cases of the record (doc/trace.txt). By hand, each run is one command, and the reset share needs a second run at 45 % duty:

```
signoff sim signoff/mekchop.toml supply_trace --corner tt --samples 0
cp build/signoff/mekchop.sim.supply_trace/spec/supply_trace/tt/post.log build/trace_tt.log
signoff sim signoff/mekchop.toml supply_trace --corner tt --samples 0 --at duty=0.45
tclsh scripts/trace.tcl reset build/trace_tt.log build/signoff/mekchop.sim.supply_trace/spec/supply_trace/tt_duty_0.45/post.log
signoff sim signoff/mekchop.toml supply_screen --corner tt --samples 0
```

Use `--at vdd=1.62 --at temp=85` for ff at 1.62 V and 85 C (a comma makes a sweep). A mismatch sample N is the run's deck with `.param MC_MM_SWITCH=1` in both places and `.option seed=N`, run with ngspice in its own folder beside cells.spice, then `tclsh scripts/trace.tcl trace.txt` there. The copies' vblock source assumes the fixture's clock (first rising edge at 100 ns) and moves with it if that ever changes.

### Results

All runs are bench/supply_trace.sp on the extracted core (the netlists of commit 92fbcb9, before the filter change of commit a46f1bf), with no mismatch unless a sample is named. The runs at ss_cold, ff_hot and ff, 1.62 V, 85 C went through `signoff sim` as above. The tt runs, sample 30 and every run at 45 % duty are signoff's deck for that corner run with ngspice by hand. The tt run at 45 % duty was repeated through `signoff sim` with `--at duty=0.45` and printed the same figures to every digit. Lines in uV at the output, except B.

| run | psrr_db | output line | signed op - on | demodulator | ADC fold | reset | input CM | copies' mean | traced B |
|---|---|---|---|---|---|---|---|---|---|
| budget | 60 or more | 20 | 6 | 4 | 4 | 3 | 3 | | 4e-4 |
| tt | 66.63 | 9.33 | 2.88 | 0.12 | 7.66 | 0.32 | 0.29 | 2.78 | 2.1e-4 |
| ss_cold | 70.17 | 6.20 | 6.69 | 0.09 | 0.40 | 0.39 | 3.40 | 6.34 | 4.8e-4 |
| ff_hot | 64.80 | 11.51 | 2.43 | 0.62 | 10.70 | 1.49 | 2.02 | 3.00 | 1.7e-4 |
| ff, 1.62 V, 85 C | 57.76 | 25.90 | 16.53 | 0.11 | 11.80 | 0.44 | 5.01 | 15.51 | 1.18e-3 |
| tt sample 30 | 63.43 | 13.48 | 9.18 | 0.16 | 7.78 | 0.04 | 0.28 | 8.72 | 6.6e-4 |

The row figure of each run agrees with the supply bench in CI on the same core (66.7, 70.2, 64.6, 57.95 and 63.48 dB), so the copies leave the channel alone. The copies' mean sits at 0.94 to 0.96 of the first share, so the 0.7 that refers share 1 to the output is about 5 % high, which is on the safe side. The exception is ff_hot (3.00 against 2.43 uV), where the first share is small and the mean keeps about 6 % of the fold: a 1 us shift turns the 480 and 520 kHz sidebands by 173 and 187 degrees, not exactly 180.

We checked the fold once on the real hub ADC. With its own track window moved 1 us later (tt, a copy of the deck with the fixture's track pulse delayed by 1 us), the output line reads 6.83 uV at -138.6 degrees (69.33 dB). The copies predict 6.86 uV at -140.3 degrees for that run, and half the change of the real output line is 7.68 uV at 62.5 degrees, against 7.66 uV at 61.8 degrees from the copies.

The static screen (bench/supply_screen.sp) runs the channel at dC = 0 with no tone for 50 us, twice, with vdd 50 mV under and over the corner's supply, and reads op - on at the end of each half over the last ten periods (settled to about 1 uV by then). B is (a_h - a_l)/2. Against the trace, whose B we give here in phase with the tone:

| run | a_h | a_l | screen_b | traced B, in phase |
|---|---|---|---|---|
| tt | 0.016848 | 0.017118 | -1.35e-4 | -2.00e-4 |
| ss_cold | 0.052444 | 0.051518 | 4.63e-4 | 4.78e-4 |
| ff_hot | 0.016844 | 0.017462 | -3.09e-4 | -1.73e-4 |
| ff, 1.62 V, 85 C | -0.0062354 | -0.0043005 | -9.67e-4 | -1.17e-3 |
| tt sample 30 | 0.016628 | 0.017897 | -6.35e-4 | -6.54e-4 |

The screen has the trace's sign at every point and its size within a factor of 1.8, reading low at tt (0.67) and at ff, 1.62 V, 85 C (0.82) and high at ff_hot. It is a screen and no more, so a design that passes it narrowly still needs the trace. Note that at ff, 1.62 V, 85 C its lower run sits at 1.57 V, under the supply range. The screens at tt, ss_cold and ff, 1.62 V, 85 C went through `signoff sim`, and the other two are the same decks run with ngspice by hand.

### Reading

The demodulator's own injection is 0.1 to 0.6 uV everywhere, well inside its 4 uV. The reset's share is 0.04 to 0.44 uV, except at ff_hot, where 45 % duty adds 1.49 uV to the signed share, still inside its 3 uV. Between two separate runs the same line moves by about 0.1 uV with the time steps alone (tt read 9.25 and 9.33 uV on two versions of the deck that differ only in the copies), so the smallest of these figures are at the trace's resolution.

The hub ADC's fold is the largest share at tt and ff_hot (7.7 and 10.7 uV) and the second largest at ff, 1.62 V, 85 C (11.8 uV), against 4 uV. Mismatch does not move it (7.78 uV on sample 30). It comes from what op - on carries alike in both halves, which the demodulator turns into the 500 kHz ripple at the filter. The unsigned line of op - on at the reads (printed as unsigned_uv) is 0.93 to 1.30 mV over the five runs, that is 0.047 to 0.065 of the tone, where the static screen sees 0.017 at tt. At ss_cold the fold is only 0.40 uV although the unsigned line is the largest there (1.30 mV), so how much the ADC keeps also depends on where its track ends in the ripple. That was not traced further. Either cutting the ripple at the filter or the part of op - on that follows vdd in both halves would reduce this share.

The signed share misses at ss_cold (6.7 uV), on tt sample 30 (9.2 uV) and at ff, 1.62 V, 85 C (16.5 uV), where B is 4.8e-4, 6.6e-4 and 1.18e-3 against 4e-4. At 1.62 V the switch-gate rail is in dropout and passes the tone, which we take to be why that point is the worst, though the trace does not show it. Sample 30 carries three times the nominal tt figure, so at tt that share is set by mismatch.

The input CM residue misses at the cap corners, 3.4 uV at ss_cold (cap high) and 5.0 uV at ff, 1.62 V, 85 C (cap low), against 3 uV, and reads 0.3 uV at tt. This is the baseline e that the cancellation pair leaves at the cap corners, passed by the input CM loop's finite gain. It lies within 7 degrees of the signed share at both corners, so it makes about half of that share at ss_cold and a third at ff, 1.62 V, 85 C.

The row misses only at ff, 1.62 V, 85 C (25.9 uV, 57.76 dB), where the signed op - on and the fold add. Sample 30 reads 63.43 dB, with the signed op - on reaching the output (copies' mean, 8.7 uV) at about 70 degrees from the fold.

### With the larger hold

After the hold grew to 2.2 pF and the filter became 490 kohm and 1.46 pF (commit a46f1bf, doc/notes/filter-ripple.md), the same trace on the extracted core, switch-gate rail still at 1.6 V:

| run | psrr_db | output line | signed op - on | demodulator | ADC fold | input CM |
|---|---|---|---|---|---|---|
| tt | 68.42 | 7.59 | 2.86 | 0.10 | 5.69 | 0.29 |
| ff, 1.62 V, 85 C | 58.50 | 23.77 | 16.14 | 0.26 | 9.01 | 5.01 |

The fold falls by about a quarter at both points and the other shares stay, as they should. A fold inside 4 uV needs the ripple cut by about another half, or the part of op - on that follows vdd in both halves reduced. A demodulator that joins the H and L samples of one output before they reach the hold (for example during the reset interval, when both samplers are open) would cancel that part before the filter; it needs one more phase from the phase generator and has not been tried.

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
