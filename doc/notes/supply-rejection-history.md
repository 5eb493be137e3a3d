# Supply rejection: how the row got where it is

## Design

The supply row asks for a 20 mV, 20 kHz tone on vdd to appear 60 dB down at the differential output, that is 20 uV or less, at every corner and on the worst of the 30 mismatch samples. Whatever repeats every half-period cancels in the demodulator, so the line comes only from what carries the excitation's sign. This note collects the attempts on the row in the order they were made. The traces behind them are in supply-line-trace.md, and the bench's cost and convergence in simulation-rate.md.

## Start state of the divide-by-four

The supply bench first let the operating point choose the state of the phase generator's divide-by-four. On that bench the worst tt mismatch sample of the first cut read 62.9 dB. The line depends on where the hub ADC's tracking falls against the halves, so the bench now starts the counter in its worst power-up state (simulation-rate.md), and on that bench the same row misses.

## Switch-gate rail

The trace put the line in the switches' channel charge, which followed their gates' swing of vdd and differed between the halves. The reset, sampler and CMFB phase drivers therefore run from a 1.6 V rail in the phase generator, held from vrefh. The rail bench (bench/rail.sp, signoff sim, schematic, commit b788968) read 75.2 degrees of phase margin at tt and 66.3 at ff_hot, and 38 and 42 dB of rejection at 20 kHz. At ss_cold the rail sat 9.6 mV under vdd with the pass device fully on.

On copies of the flattened supply decks of the CI run of commit 2b2f594, the rail took the worst tt sample of that run (sample 16) from 58.9 to 65.4 dB and ff_hot from 61.6 to 66.0 dB. The 30 tt samples then read 59.8 dB at worst, on sample 9 (signoff sim, schematic, commit 990945e, supply-line-trace.md).

## Rail amplifier that follows vdd

The rail's amplifier now lets its output follow vdd as the pass device's gate must (commit 1c705fc). The rail bench reads 48.5 dB of rejection at 20 kHz at tt and 51.5 dB at ff_hot. This took ff_hot sample 6 from 56.2 to 69.9 dB and left tt sample 9 at 59.6 dB, which is the figure of the CI run of commit 76ab06f.

These figures were read with gear integration at reltol = 1e-4, where the bench is not converged. Sample 9 of commit 288bee9 reads 59.8, 65.0 and 67.0 dB at reltol 1e-4, 1e-5 and 1e-6 (simulation-rate.md).

## Mismatch samples at the outer corners

The same 30 samples at ss_cold and ff_hot (`make mismatch`, doc/mismatch.txt, commit b788968, schematic) read 61.5 dB at worst at ss_cold and 56.2 dB at ff_hot, with 3 of the ff_hot samples under 60 dB. The ff_hot offset there spans 1.0 to 6.1 mV as mean and 3 sigma. `make mismatch` was not run again on the rail of commit 1c705fc.

## What the rail did to the other rows

Since the rail went in, the nonlinearity reads 0.138 % at tt and 0.194 % at ff_hot (0.100 and 0.057 % before), and the drift 0.96 % at ff, -40 C, 1.98 V, all inside their limits. Above 1.62 V the switches' gates now stop at 1.6 V, which raises their resistance there. That this is the cause of the change has not been checked on its own.

## Block benches and crossings

The phase generator, switches and settling are checked by block benches that no row uses (`make bench BENCH=switches`, `phasegen_timing`, `settling`, `headroom`). Their figures are in doc/design_review.rst. doc/crossings.txt is the record of `make crossings` on commit 990945e. There the headroom bench misses at three crossings and the linearity bench at one.

## The drawn core

`signoff run signoff/chargeamp.toml` simulates the channel with the cell extracted by Magic (capacitance only), every finger a device of its own. Until the converged supply setting, the channel's own rows in signoff/mekchop.toml ran on the schematic of the charge amplifier. `make extracted` writes Magic's extraction with the fingers of each device merged by multiplier (scripts/merge_fingers.tcl), which runs at 1.24 times the schematic's cost where the unmerged extraction runs at 2.3 times. On it the supply bench read 54.6 dB at ff_hot at gear reltol = 1e-4, a setting that is not converged (extracted-core-rows.md).

## Simulation rate and CI time

The channel bench runs at about 28 s of one core per 100 us at tt with trapezoidal integration and a 25 ns maximum step (commit e9dca1e). The supply and fold benches ran gear at reltol = 1e-4, because a 60 dB tone is a 20 uV line. The supply bench runs 290 us with a 50 ns maximum step from a fixed divide-by-four state. Side by side at ff_hot it costs 0.74 of the earlier 370 us bench (241 against 327 s), short of the half that was aimed at. At reltol = 1e-4 its 20 kHz line is not converged: the worst tt sample reads 59.8, 65.0 and 67.0 dB at 1e-4, 1e-5 and 1e-6, and the tighter tolerances cost 2.4 and 4.3 times as much per run.

The CI runs before the converged setting, each `.ci/run` in a fresh clone with an empty HOME and nothing else running on this machine's 8 cores (`time bash .ci/run`):

| commit | wall time | CPU minutes (user) | note |
|---|---|---|---|
| 2b2f594 | 24.8 min | 177.4 | before the switch-gate rail |
| 6a1b286 | 29.0 min | 210.8 | |
| 76ab06f | 28.9 min | 208.3, and 0.6 of system time | |

So CI sat near its 30-minute aim and over the 200 CPU minutes that were planned for it.

## Channel plot

The README's earlier plot (removed once the datasheet plots replaced it) was the channel bench at tt in the CI run of commit c3c5c87, on the schematic. The kicks every 10 us are the hub ADC's 2 pF sampling capacitor connecting to the filter while it settles.
