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
