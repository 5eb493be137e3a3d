# Channel simulation rate

## Design

The plan allows 30 s of one core per 100 us of the whole channel at tt on the schematic.

## Failure

The first channel run took 112 s for the 130 us of the channel bench, 86 s per 100 us. The phase generator had 145 MOSFETs, more than the analog blocks together, and the integration was gear at default tolerances.

## Fix

The phase generator was redrawn with 84 MOSFETs, and the channel benches use trapezoidal integration. Runs of the channel bench at tt on the final circuit, four at a time on this machine:

| options | sensitivity | time for 130 us |
|---|---|---|
| gear, reltol = 1e-4 (reference) | 197.82 mV | 3.0 min |
| gear, defaults | 197.86 mV | 72.7 s |
| trap, defaults (used) | 197.71 mV | 46.5 s |
| trap, chgtol = 1e-13 | 198.26 mV | 34.3 s |
| trap, chgtol = 1e-13, trtol = 10 | 202.87 mV | 36 s (run alone) |

Trapezoidal integration at default tolerances gave 36 s per 100 us, still 20 % over the plan's rate. The faster tolerances were rejected because they moved the sensitivity by 0.2 to 2.5 %, which the drift row (+-2 %) cannot afford. An earlier version of the circuit had agreed with the reference at trtol = 10, so the last setting looked safe until this comparison.

## Maximum step

ngspice takes the smaller of the print step and a fiftieth of the run as its maximum time step, so `.tran 10n 130u` capped every step at 10 ns, 50 steps per clock period even where nothing moves. Runs of the channel bench on commit 90dc8f2 (signoff sim, four at a time), against the gear reference at reltol = 1e-4:

| corner | print step | sensitivity | time for 130 us |
|---|---|---|---|
| tt | gear reference | 197.82 mV | 3.0 min |
| tt | 10 ns | 197.71 mV | 49.8 s |
| tt | 25 ns (used) | 197.68 mV | 41.8 s |
| tt | 50 ns | 197.68 mV | 40.3 s |
| tt | 100 ns | 198.23 mV | 40.0 s |
| tt | 200 ns | 198.07 mV | 50.0 s |
| ss_cold | gear reference | 175.92 mV | 135.5 s |
| ss_cold | 10 ns | 175.68 mV | 51.5 s |
| ss_cold | 25 ns (used) | 175.69 mV | 51.2 s |
| ss_cold | 50 ns | 176.01 mV | 44.6 s |
| ff_hot | 10 ns | 222.95 mV | 56.3 s |
| ff_hot | 50 ns | 223.00 mV | 47.5 s |

The sensitivity held at 50 ns, and the CI run of commit a6b8924 used it, but the nonlinearity did not: it read 0.162 % at tt and 0.159 % at ss_cold against 0.104 % and 0.106 % at 10 ns. The linearity bench at tt (signoff sim, three at a time) read 0.1194 % with the gear reference (472 s), 0.1040 % at 10 ns (171 s) and 0.1026 % at 25 ns (143 s). So the channel, drift and linearity benches print every 25 ns: within 0.14 % of the reference sensitivity and 0.02 points of its nonlinearity. `.option sparse` changed neither the figure nor the time.

Run alone, the channel bench at tt took 37.2 s of one core for 130 us at 50 ns, parsing and operating point included (signoff sim signoff/mekchop.toml channel --corner tt, commit 5f6a8c4): 28.6 s per 100 us. At 25 ns the same run took 36.5 s, 28.1 s per 100 us (commit e9dca1e), within the plan's rate of 30 s.

The supply and fold benches keep a 10 ns step under gear at reltol = 1e-4: the supply tone needs the tighter tolerance (see the supply rejection note), and a 50 ns step moved mismatch samples' tone rejection by up to 4 dB there while gaining only 4 %. Trapezoidal integration at reltol = 1e-4 ran 20 % faster than gear but read 1.4 to 4.1 dB more rejection on the worst tt mismatch sample and at ff_hot (66.97 against 62.91 dB, 63.70 against 62.33 dB), and at default reltol with chgtol = 1e-15 it read 27 to 47 dB, so gear stays.

## Supply bench: the divide-by-four's power-up state

The supply bench at ff_hot read 62.16 dB at gear reltol = 1e-4 and 71.65 dB at 1e-5 on another machine, which looked like a line that the integrator had not resolved. Runs of the supply deck at ff_hot on commit a674c37 (ngspice directly on signoff's flattened deck, with only num_threads set in its start-up file, tone from power-up, 280 us, line over four periods from 80 us) show that the two runs started the channel in different states:

| start | integration | 20 kHz line | time for 280 us |
|---|---|---|---|
| operating point (q1 = q2 = 1) | gear, reltol = 1e-4 | 13.6 uV | 304 s |
| operating point (q1 = q2 = 1) | gear, reltol = 1e-5 | 13.9 uV | 545 s |
| operating point (q1 = 0, q2 = 1) | gear, reltol = 1e-6 | 5.3 uV | 981 s |
| operating point (q1 = 0, q2 = 1) | trap, reltol = 1e-6 | 5.3 uV | 757 s |
| .ic q1 = q2 = 1 | gear, reltol = 1e-5 | 13.5 uV | 531 s |
| .ic q1 = q2 = 1 | gear, reltol = 1e-6 | 13.9 uV | 901 s |
| .ic q1 = 0, q2 = 1 | gear, reltol = 1e-4 | 8.1 uV | 267 s |
| .ic q1 = 0, q2 = 1 | gear, reltol = 1e-5 | 5.0 uV | 524 s |

The operating point leaves the phase generator's Johnson counter in whichever of its four states the Newton iterations reach, and at reltol = 1e-6 they reached another one. The counter's state sets which half is under way when the hub ADC starts tracking, and the line depends on it. In each state the line agrees within 0.5 dB between 1e-5 and 1e-6, and in the worse state also at 1e-4. Moving only the ADC's tracking window by 0.5, 1 and 1.5 us read 9.7, 14.3 and 9.7 uV at 1e-4.

So the bench now starts the counter by .ic in q1 = q2 = 1, the worst of the four states at ff_hot after the reset switches were resized (commit 86af8cd, gear at 1e-4 and 50 ns: 19.8, 15.4, 13.2 and 9.0 uV from q1 = q2 = 1 round the count). A chip starts in any state, so the row is held at the worst.

## Supply bench: cost

The tone now runs from power-up, and both figures come from the same five periods from 40 us: the offset as their mean, the line through a Hann window (scripts/tone.tcl), which keeps the filter's settling (tau about 8.6 us) out of it. A rectangular window from 30 us read 24.8 uV where the settled line was 13.6 uV. Three ways to make each run cheaper were tried, at ff_hot from q1 = q2 = 1, against the line of gear at reltol = 1e-5 (13.5 uV):

| setting | line | time for 280 us |
|---|---|---|
| gear, reltol = 1e-4, 10 ns maximum step | 13.5 uV | 304 s |
| gear, reltol = 1e-4, 50 ns maximum step (used) | 13.8 uV | 253 s |
| gear, reltol = 1e-4, trtol = 3 | 13.3 uV | 324 s |
| trap, reltol = 1e-4 | 11.4 uV | 206 s |
| trap, reltol = 1e-4, trtol = 3 | 14.1 uV | 272 s |
| trap, reltol = 1e-4, trtol = 1 | 13.7 uV | 361 s |

Trapezoidal integration at 1e-4 is cheaper but 1.5 dB off. About 800 of the 1000 time points of each 2 us period fall within a few ns of the clock edges, where the phase generator's logic switches in tens of picoseconds, so the maximum step and the window's length are the only levers that keep the tolerance. Side by side on this machine (commit 86af8cd plus this bench, ff_hot, both runs started together), the bench of commit c3c5c87 (370 us, 10 ns) took 327 s and this one 241 s, 0.74 of the cost. The aim of half is not met.

These runs used ngspice's defaults where signoff's own start-up file also sets ngbehavior=hsa and numdgt=10. The same deck read 60.80 dB that way and 60.22 dB under signoff sim, so the figures of the tables compare with each other but can differ by about 0.6 dB from signoff's. The traces and the checks on single tt samples used signoff's start-up file.

### A shorter window, not taken

A shorter run would need fewer tone periods. The 33 supply runs of the CI run of commit 2b2f594 were read again from their own waveforms with a Hann window over three periods from 40 us, which a 190 us run would give (0.66 of today's cost). Against the five-period figure it read -0.55 to +4.1 dB, more than 1 dB optimistic on 18 of the 33 runs, and two periods read up to 21 dB optimistic. Period by period with a rectangular window, the first period from 40 us still carries 80 to 100 uV of the start-up on every tt run, and on some samples the later periods alternate (tt sample 1: 4.4, 6.3, 4.3 and 6.6 uV), so the line needs several whole periods after the start-up. The same read puts today's five-period figure within 0.5 dB of the mean of the last three periods at tt (8.63 against 9.06 uV) and on the worst sample (22.65 against 22.79 uV). The five periods stay.

## Supply bench: halving the cost, not reached

We looked for a supply bench at half the cost of the one above with the same line. Every run in this section is ngspice on the flattened deck of `signoff sim ... supply --samples 0` (commit 288bee9, signoff's start-up file, one thread, gear at reltol = 1e-4 unless a table says otherwise), with samples drawn as signoff draws them. The line of a run was read offline from its own tone.txt with the same trapezoidal Fourier sum as scripts/tone.tcl.

### Reference: the settled line

By 190 us every run has settled, and two whole periods from 190 us with a rectangular window read the line of the periodic steady state. Today's bench (Hann, five periods from 40 us) against it:

| run | today's bench | settled line | offset, today's bench | settled offset |
|---|---|---|---|---|
| tt nominal | 66.81 dB | 66.71 dB (9.24 uV) | -0.0850 mV | -0.0711 mV |
| tt sample 9 | 59.80 dB | 59.84 dB (20.36 uV) | 0.2285 mV | 0.2431 mV |
| tt sample 1 | 69.09 dB | 68.60 dB (7.43 uV) | -0.5679 mV | -0.5546 mV |
| ff_hot nominal | 66.00 dB | 65.88 dB (10.17 uV) | 3.2579 mV | 3.2645 mV |
| ff_hot sample 6 | 56.18 dB | 56.22 dB (30.92 uV) | 2.6639 mV | 2.6723 mV |

Today's bench reads tt sample 1 0.49 dB optimistic, and its offset carries 7 to 15 uV of the start-up on every run. So a bench that reads the settled line can land 0.5 dB away from today's figure on sample 1 while being closer to the truth.

Period by period (rectangular, one period each from 90, 140, 190 and 240 us), the tt runs are flat on this commit (sample 1: 7.51, 7.47, 7.43, 7.43 uV). ff_hot nominal alternates with a period of two tone periods (10.23 uV at -55.2 deg, 10.12 uV at -61.1 deg, 10.24 uV at -55.2 deg from 140 us), about 1 uV of a 10 kHz pattern, so the window must span an even number of whole periods or be a Hann window of three or more.

### Shorter windows on today's waveforms

Because a shorter run is the same run cut earlier, every window was read from today's five waveforms. Difference from the settled line, in dB:

| window | run | tt | tt s9 | tt s1 | ff_hot | ff_hot s6 |
|---|---|---|---|---|---|---|
| Hann, 5 periods from 40 us (today) | 290 us | +0.10 | -0.04 | +0.49 | +0.12 | -0.04 |
| Hann, 4 periods from 40 us | 240 us | +0.18 | -0.09 | +0.99 | +0.32 | -0.06 |
| Hann, 3 periods from 60 us | 210 us | -0.17 | -0.05 | -0.25 | -0.34 | -0.05 |
| Hann, 3 periods from 50 us | 200 us | -0.55 | -0.32 | +0.22 | -0.01 | -0.15 |
| rectangular, 2 periods from 90 us | 190 us | +0.32 | +0.16 | -0.06 | -0.50 | -0.01 |
| Hann, 2 periods from 70 us | 170 us | +0.12 | +0.12 | -0.29 | -0.40 | -0.02 |
| Hann, 2 periods from 60 us | 160 us | -0.73 | -0.21 | -0.76 | +0.21 | -0.11 |
| Hann, 2 periods from 40 us | 140 us | -0.12 | -0.78 | +17.06 | +5.63 | -0.25 |

The shortest run that stays within 0.5 dB of the settled line on all five is 170 us, and it reads tt sample 1 0.78 dB under today's bench.

### Shorter lead-in

The lead-in is long because of the differential output, not the window. An 80 us ff_hot run with every node saved shows why. The operating point leaves the switched-capacitor CMFB's storage unresolved (cmc at 0.32 V, the input CM node at 1.87 V, op and on at 1.32 and 1.90 V), so op - on swings to about -1 V in the first 2 us and the common mode of op and on starts at 1.55 V. The demodulator passes this to the filter, whose common mode peaks at 1.72 V at 2 us and decays through the 1.4 Mohm resistors (tau about 9 us). Once that is over, outp - outn still has to travel from where the kick left it to the offset, with the same time constant. Runs of tt sample 9 and ff_hot (commit 288bee9):

| start | tt s9 | ff_hot |
|---|---|---|
| today's bench | 45.0 dB | 50.6 dB |
| outp - outn and v1 - v2 shorted until 10 us | 54.9 dB | not run |
| filter resistors bypassed by 1 kohm until 15 us | 44.1 dB | not run |
| .ic on cmc, the input CM node, op and on | 50.6 dB | 51.9 dB |

(line over two periods from 30 us, rectangular window; settled 59.84 and 65.88 dB)

The .ic start removes the common-mode kick (the output common mode starts within 30 mV of its final value), but the differential still needs the same 60 to 70 us, because the offset it settles to differs from run to run (-0.55 to 3.3 mV here) and start_out can only hold one value for all corners and samples. With the .ic start, a Hann window over two periods was within 0.5 dB of the settled line from 55 us at tt sample 9 but only from 65 us at ff_hot, where today's start needs 60 us on both. Bypassing the filter resistors made it worse, because the demodulator's small sampling capacitors then have to charge the filter capacitors themselves.

### Solver options

`.option klu` stops at 0.35 us with "Timestep too small" on tt sample 9. ngspice's default reltol read 48.7 dB where gear at 1e-4 read 69.6 dB (doc/notes/supply-rejection-ss-cold.md), so it is no lever here.

### Convergence of today's bench

The same decks at gear reltol = 1e-5, everything else unchanged (commit 288bee9, each run started beside another):

| run | reltol | today's window | settled line | settled offset | time |
|---|---|---|---|---|---|
| tt sample 9 | 1e-4 | 59.80 dB | 59.84 dB (20.36 uV) | 0.2431 mV | 270 s |
| tt sample 9 | 1e-5 | 64.97 dB | 64.93 dB (11.33 uV) | 0.2546 mV | 640 s |
| ff_hot nominal | 1e-4 | 66.00 dB | 65.88 dB (10.17 uV) | 3.2645 mV | not timed |
| ff_hot nominal | 1e-5 | 66.58 dB | 66.69 dB (9.26 uV) | 3.3616 mV | 664 s |

Today's bench is not converged by the 0.5 dB test: tt sample 9 moves by 5.2 dB and ff_hot by 0.58 dB. At 1e-5 the line of sample 9 is 11.3 uV, so the worst tt sample of the row may be a figure of the tolerance rather than of the circuit. At 1e-5, ff_hot nominal alternates from period to period (9.89, 8.90, 9.86, 8.66 uV from 90 us), so a two-period window there would need the pattern to hold. The ff_hot offset moves by 0.1 mV between the two tolerances.

At reltol = 1e-6 (same decks, both runs started together):

| run | reltol | today's window | settled line | settled offset | time |
|---|---|---|---|---|---|
| tt sample 9 | 1e-6 | 67.04 dB | 67.00 dB (8.94 uV) | 0.2695 mV | 1168 s |
| ff_hot nominal | 1e-6 | 65.37 dB | 65.33 dB (10.83 uV) | 3.3703 mV | 1288 s |

Neither 1e-4 nor 1e-5 passes the test on tt sample 9: its line reads 20.4, 11.3 and 8.9 uV over the three tolerances, and its offset moves by about 13 uV a decade. At ff_hot, 1e-4 is 0.63 dB from 1e-6 and 1e-5 is 1.2 dB from it. The ff_hot alternation at 1e-5 is gone at 1e-6 (10.41, 10.86, 10.82, 10.83 uV), so it came from the integration, and the alternating periods reported above for commit 2b2f594 may have had the same cause.

### Where this leaves the cost

No setting was found that passes. Today's setting moves by 5.2 dB on tt sample 9 at a tenfold tighter reltol, so a cheaper bench cannot be judged against it. The figure that the row reads on sample 9 (59.80 dB) is the tolerance's more than the circuit's, and at 1e-6 the same sample reads 67.0 dB. A tighter tolerance costs 2.4 times (1e-5) and 4.3 times (1e-6) as much per run, with each run started beside another run.

Within any tolerance, a run must contain two whole tone periods after the output has settled to its offset. With today's start that is about 170 us of the 290 us (Hann over two periods from 70 us), and neither the window nor the start levers above shortened the lead-in further. The early microseconds cost more than the settled part, so we expect that cut to save about a third, not half (not timed side by side).

The next steps are to find where sample 9's line stops moving with the tolerance (1e-7, or trapezoidal integration at 1e-6, which ran 23 % faster than gear at ff_hot above), and to trace which node the integration error comes from, since a tolerance for that part of the circuit alone may cost less than a tighter reltol everywhere. The bench is unchanged.

### Other circuits

The same test on the second headroom attempt (doc/notes/headroom-ff-low-supply.md) shows how far the bench can stray. Its schematic at ss_cold (commit 0823620) read 49.8, 73.8 and 64.7 dB at reltol 1e-4, 1e-5 and 1e-6, and with its core drawn and the new rail (commit fd9c9f2) tt read 58.2, 68.6 and 67.2 dB. A 1 ns maximum step at reltol = 1e-4 left tt at 59.1 dB and cost 2.5 times the 50 ns bench, so the step is not the lever, the tolerance is. The offset moved as well, by up to 2.6 mV at ss_cold between 1e-4 and 1e-6 on the drawn core. Every supply row of CI, and every supply figure in these notes read at 1e-4, therefore carries an integration error that can reach tens of dB where the line is near or under 20 uV.

### Trapezoidal integration at tighter tolerances

The same test on the circuit of commit 76ab06f (the switch-gate rail of commit 1c705fc, schematic), on copies of signoff's flattened supply decks with only the integration line changed, seven runs side by side on this machine's 8 cores:

| run | gear 1e-4 (CI) | gear 1e-5 | gear 1e-6 | trap 1e-5 | trap 1e-6 |
|---|---|---|---|---|---|
| tt sample 9 | 59.63 dB | 65.54 dB, 804 s | 66.92 dB, 1339 s | 66.90 dB, 601 s | 67.24 dB, 1063 s |
| ss_cold | 68.62 dB | 73.33 dB, 782 s | 74.80 dB, 1345 s | 73.85 dB, 510 s | 75.15 dB, 995 s |
| ff_hot | 65.25 dB | | | 66.04 dB, 506 s | 65.33 dB, 954 s |

Gear and trapezoidal integration agree within 0.35 dB at 1e-6, and trapezoidal integration at 1e-5 is 0.35, 1.30 and 0.71 dB from it, at 0.65 to 0.75 of gear's cost at 1e-5 and 0.38 to 0.45 of gear's at 1e-6. The offsets agree within 0.02 mV from 1e-5 on. So trapezoidal integration at 1e-5 comes near the 0.5 dB test but does not pass it at ss_cold and ff_hot, and it costs about twice CI's bench, whose runs took 270 to 336 s side by side in the convergence section above (not timed side by side with these). Gear at 1e-7 on tt sample 9 read 67.45 dB and 0.2597 mV (2397 s, run beside the others), within 0.55 dB of both 1e-6 readings and of trapezoidal integration at 1e-5, so that sample's line is about 67.2 dB, 7.6 dB above what CI reads for it.

## Supply bench: the converged setting

The supply and fold benches now run trapezoidal integration at reltol = 1e-4 with trtol = 0.5. trtol scales the bound on each time step's truncation error (ngspice's default is 7) without tightening every Newton iteration as reltol does. A setting passes when its 20 kHz line lies within 1 dB of the reference, the mean of trapezoidal integration at reltol = 1e-6 and gear at 1e-7, since those two differ by up to 0.5 dB themselves. Figures near the limit are therefore read to about 1 dB.

Runs on copies of signoff's flattened supply and fold decks (commit c7de2d3, schematic, signoff's start-up file, one thread each, only the .option line changed; tt sample 9 is seed 9 with mismatch on, as signoff draws it). The references marked (a) are the runs of the previous section on commit 76ab06f, whose netlists and decks are the same.

| run | gear 1e-4 (old CI) | trap 1e-4, trtol 0.5 | trap 1e-6 | gear 1e-7 | reference | difference |
|---|---|---|---|---|---|---|
| supply, tt | 67.25 dB | 69.88 dB | 69.62 dB | 69.30 dB | 69.46 dB | +0.42 dB |
| supply, tt sample 9 | 59.63 dB (CI of 76ab06f) | 66.40 dB | 67.24 dB (a) | 67.45 dB (a) | 67.35 dB | -0.95 dB |
| supply, ss_cold | 68.62 dB (CI of 76ab06f) | 74.54 dB | 75.15 dB (a) | 75.15 dB | 75.15 dB | -0.61 dB |
| supply, ff_hot | 65.25 dB (CI of 76ab06f) | 65.66 dB | 65.33 dB (a) | 65.22 dB | 65.28 dB | +0.38 dB |
| fold, tt | 18.72 dB | 18.75 dB | 18.75 dB | 18.73 dB | 18.74 dB | +0.01 dB |

The offsets agree within 0.03 mV between the setting and the references. The third design review also ran trapezoidal integration at 1e-4 with trtol = 1 (66.77, 73.95 and 64.53 dB on tt sample 9, ss_cold and ff_hot) and at reltol = 5e-5 with trtol = 1 (66.46, 74.25 and 65.58 dB). trtol = 1 misses ss_cold by more than 1 dB, and 5e-5 costs as much as trtol = 0.5, so trtol = 0.5 is the cheapest setting that passes.

Cost, for runs started together on this machine with other work on it: the supply deck at tt took 460 s of one core against 312 s at gear 1e-4 (1.47 times), and the fold deck 283 against 181 s (1.56 times). Trapezoidal integration at 1e-6 took 849 s and gear at 1e-7 1982 s on the same deck.

## The extracted core under every row

With every row on the drawn charge amplifier, the channel's runs simulate the extraction with its fingers merged by multiplier (`make extracted`). On the supply bench at ff_hot and at the new setting (signoff sim supply --corner ff_hot on the netlists of commit c7de2d3 with the setting of commit 4c0b8f0, both runs started together), it reads signoff's own extraction within the setting's accuracy:

| charge amplifier | ff_hot | ff_hot at 1.62 V, 85 C | offset at ff_hot |
|---|---|---|---|
| extracted by Magic, fingers apart | 64.44 dB | 57.88 dB | 4.1795 mV |
| extracted, fingers merged (used) | 64.60 dB | 57.95 dB | 4.1793 mV |
