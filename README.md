# Mekchop

Mekchop is a fully differential switched-capacitor readout for a differential MEMS capacitive
accelerometer, on SKY130 at 1.8 V, for a sensor-hub ASIC. The proof mass is driven with a
500 kHz square wave of Vp = 0.5 V between two bench references, the two electrodes go to the
inputs of one folded-cascode OTA with a single 1 pF feedback capacitor, and both outputs are
sampled in both half-periods. The amplifier's offset changes sign between the halves while the
signal does not, so the demodulating sample-and-hold keeps 4·dC·Vp/Cf (200 mV per 100 fF) and
cancels the offset. The technique is the modified demodulation of Tirupathi and Kar,
"Low-offset differential output switched-capacitor interface for micro-capacitive acceleration
sensors" (IET Science, Measurement and Technology, 2021), Section 3.1.2.

```
            vrefh vrefl                                      vcm
              |     |                                         |
 clk ----> phasegen ---- mass ----> [sensor C1, C2] ---> elp, eln
 (2 MHz)      |  rst, exc, sh/sl, ph1/ph2                     |
              v                                               v
 bias ----> chargeamp: ota + cmfb + icmfb, Cf, Ci pair, 2 x 5 pF cancellation pair,
              | op, on          reset and drive switches, dummy load on on
              v
            demod: four sampling and two hold capacitors
              | v1, v2
              v
            lpf: 300 kohm and 3.7 pF a side ---> outp, outn ---> hub ADC, 2 pF a side
```

## Results

Figures from the CI run of `make test` on commit 76ab06f (.ci/run in a fresh clone with an empty
HOME). The channel's rows run on the schematic of every block; the drawn charge amplifier has its
own configuration, whose sensitivity row runs on the extracted core. The limits are the
specification's; the full tables are `build/signoff/mekchop/spec/table.md` and
`build/signoff/chargeamp/spec/table.md` after a run.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| sensitivity per +100 fF, schematic | 170 to 230 mV | 198.0 | 175.3 | 224.3 | met |
| sensitivity per +100 fF, charge amplifier extracted | 170 to 230 mV | 195.4 | 173.2 | 220.9 | met |
| sensitivity drift over 1.62 to 1.98 V and -40 to 85 C | +-2 % | -0.21 to 0.15 | -0.42 to 0.13 | -0.19 to 0.96 | met |
| offset, mean and 3 sigma of 30 mismatch samples at tt | +-15 mV (stretch +-5) | -2.00 to 2.17 | | | met, stretch met |
| 20 mV, 20 kHz supply tone rejection | 60 dB min | 67.2 | 68.6 | 65.3 | met |
| the same, worst of 30 mismatch samples at tt | 60 dB min | 59.6 | | | missed, 1 of 30 under, pending |
| nonlinearity over +-360 fF | 0.5 % max | 0.138 | 0.105 | 0.194 | met |
| the same at ff, 1.62 V, 85 C | 0.5 % max | | | 0.821 | missed, pending |
| input-referred noise above 1 kHz (estimate) | 5 aF/rtHz max | 1.26 | 0.98 | 1.54 | met |
| power from supply and references | 1.6 mW max | 0.687 | | | met; the row is at tt |
| differential loop phase margin at the charge amplifier's feedback factor | 60 deg min | 89.6 | 89.5 | 89.8 | met |
| output CM loop phase margin | 60 deg min | 105.8 | 104.8 | 106.9 | met |
| input CM loop phase margin | 60 deg min | 94.1 | 93.9 | 94.5 | met |
| bias start-up time after a 10 ms ramp | 50 us max | 0 | 0 | 0 | met |
| bias reference current at the end of start-up | 1 uA min | 9.99 | 7.56 | 13.18 | met |
| model sensitivity against the transistors | 2 % max | | | | open: no model yet |
| 510 kHz supply tone folded to 10 kHz (stretch) | 40 dB min | 18.7 | 15.3 | 18.2 | missed, gates nothing |

The supply bench now starts the phase generator's divide-by-four in its worst power-up state
(doc/notes/simulation-rate.md). The earlier bench let the operating point choose a state and read
62.9 dB on the worst tt sample of the first cut; on this bench the same row misses. The trace
put the line in the switches' channel charge, which followed their gates' swing of vdd, so the
reset, sampler and CMFB phase drivers now run from a 1.6 V rail in the phase generator. The rail
bench (bench/rail.sp, signoff sim, schematic, commit b788968) reads 75.2 degrees of phase margin
at tt and 66.3 at ff_hot, 38 and 42 dB of rejection at 20 kHz, and at ss_cold the rail sits 9.6 mV
under vdd with the pass device fully on. That took the earlier worst sample from 58.9 to 65.4 dB
and ff_hot from 61.6 to 66.0 dB, but sample 9 now reads 59.8 dB (doc/notes/supply-line-trace.md).
The rail's amplifier now lets its output follow vdd as the pass device's gate must (commit 1c705fc):
48.5 dB of rejection at 20 kHz at tt and 51.5 dB at ff_hot, which takes ff_hot sample 6 from 56.2
to 69.9 dB and leaves tt sample 9 at 59.6 dB. These supply figures are read at reltol = 1e-4, where
the bench is not converged: tt sample 9 of commit 288bee9 reads 65.0 and 67.0 dB at 1e-5 and 1e-6
(doc/notes/simulation-rate.md).
The same 30 samples at ss_cold and ff_hot (`make mismatch`, doc/mismatch.txt, commit b788968)
read 61.5 dB and 56.2 dB at worst, with 3 of the ff_hot samples under 60 dB.
Since the rail went in, the nonlinearity reads 0.138 % at tt and 0.194 % at ff_hot (0.100 and
0.057 % before) and the drift 0.96 % at ff, -40 C, 1.98 V, all inside their limits. Above 1.62 V
the switches' gates now stop at 1.6 V, which raises their resistance there; that this is the
cause has not been checked on its own. The phase generator, switches and settling are checked by block
benches that no row uses (`make bench BENCH=switches`, `phasegen_timing`, `settling`, `headroom`);
their figures are in doc/design_review.rst. doc/crossings.txt is the record of `make crossings` on
commit 990945e: the headroom bench misses at three crossings and the linearity bench at one, and
these cases are listed. What is not met or not built yet is listed in
`signoff/pending`.

![Channel output at tt](doc/plots/channel_tt.png)

The plot is generated by `make plots` (gnuplot, Debian's gnuplot-nox, and scripts/plot_channel.gp) from the channel
bench's output at tt in the CI run of commit c3c5c87; the kicks every 10 us are the hub ADC's 2 pF sampling
capacitor connecting to the filter while it settles.

## Layout

The charge amplifier cell is drawn by one Magic script, layout/chargeamp.tcl, from the kit's
device generators; `make layout` writes build/layout/chargeamp.gds. It holds the 0.5 pF units of
Cf, the Ci pair, the cancellation pair and the dummy load on on in one common-centroid array (8 by 4
units in a ring of dummies), and the transistors above it: the reset and drive switches, the
input CM amplifier, the OTA and the CMFB. The cell is 53,565 um² and passes DRC (the kit's KLayout
deck and Magic's full rules) and LVS in `signoff run signoff/chargeamp.toml`, which also simulates
the channel with the extracted cell and catches the planted layout fault (Cf's bottom plates on
the wrong output).

`signoff run signoff/chargeamp.toml` simulates the channel with the cell extracted by Magic
(capacitance only), every finger a device of its own. The channel's own rows in
signoff/mekchop.toml still run on the schematic of the charge amplifier. `make extracted` writes
Magic's extraction with the fingers of each device merged by multiplier
(scripts/merge_fingers.tcl), which runs at 1.24 times the schematic's cost where the unmerged
extraction runs at 2.3 times, but on it the supply bench read 54.6 dB at ff_hot, and that bench is
not converged (doc/notes/extracted-core-rows.md). This is listed in signoff/pending.
doc/notes/layout-*.md describe what the first extraction showed and how the layout was changed.

![Charge amplifier layout](doc/plots/chargeamp_layout.png)

The picture is generated by `make layout-plot` (scripts/plot_layout.py, KLayout's Python module
under `PYTHON_EXE`).

## Running it

The channel at the typical corner, printing its sensitivity and power:

    make channel

Every test: the post-processors' own tests, then `signoff run` on each configuration in
`signoff/`, then the list of what is still open:

    make test

The project needs ngspice 45, the SKY130 kit (sky130A) under `PDK_ROOT`, Magic (which draws the charge
amplifier and, under signoff, extracts it), KLayout (signoff's DRC), Tcl 8.6 with tcllib, GNU make and
`signoff`, the sign-off command installed on this kind of machine. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which `make test` prints at its end.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one block a file: bias, ota, cmfb, icmfb, switch, chargeamp, demod, phasegen, lpf and the channel mekchop |
| bench/ | ngspice decks; the channel benches share rig.spice (sources in fixture.spice, sensor in sensor.spice, hub ADC in hub_adc.spice) |
| layout/ | the Magic script of the drawn charge amplifier |
| scripts/ | Tcl post-processors (tone rejection, nonlinearity, noise estimate, start-up time), plot scripts |
| tests/ | tests of the post-processors, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations (the channel, the drawn charge amplifier), the locked limits and the pending list |
| doc/ | design review table, design notes |

## Simulation rate and CI time

The channel bench runs at about 28 s of one core per 100 us at tt with trapezoidal integration and
a 25 ns maximum step (commit e9dca1e). The supply and fold benches run gear at reltol = 1e-4,
because a 60 dB tone is a 20 uV line. The supply bench now runs 290 us with a 50 ns maximum step
from a fixed divide-by-four state; side by side at ff_hot it costs 0.74 of the earlier 370 us bench
(241 against 327 s), short of the half that was aimed at. Its 20 kHz line is not converged at
reltol = 1e-4: the worst tt sample reads 59.8, 65.0 and 67.0 dB at 1e-4, 1e-5 and 1e-6, and the
tighter tolerances cost 2.4 and 4.3 times as much per run. doc/notes/simulation-rate.md has the
convergence runs and the settings that were rejected, and signoff/pending lists the bench.

The whole `.ci/run` took 28.9 min on this machine's 8 cores (commit 76ab06f, in a fresh clone with
an empty HOME and nothing else running), with 208.3 CPU minutes of user and 0.6 of system time
(`time bash .ci/run`). The run of commit 6a1b286 took 29.0 min and 210.8 CPU minutes, and the run
of commit 2b2f594, before the switch-gate rail, 24.8 min and 177.4 CPU minutes, so CI sits near its
30-minute aim and over the plan's 200 CPU minutes.
