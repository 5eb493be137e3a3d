Design review of the plan
=========================

The plan of the channel was reviewed before any circuit was drawn, by reviewers who had
only the specification and the plan. Each finding below names the case that broke the
plan, the fix the plan now carries, and the run in this project that shows the fix on
transistors. Figures are from the schematic (no block is drawn yet). "CI run" is the
whole ``signoff run signoff/mekchop.toml`` of the README's test command on commit c3c5c87,
and its figures are those of the README's table. The block benches (settling, switches, phasegen_timing)
are no row's, so CI does not run them: their figures come from
``signoff sim signoff/mekchop.toml BENCH --corner C`` on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 22 40

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run here, and its result
   * - 1
     - in+ floated on the sensor and pad capacitance, so the gain carried (1 - dC/K):
       1.65 % of full scale of nonlinearity on a nine-level staircase at tt.
     - serious
     - Input common-mode loop (icmfb) driving a matched Ci pair holds both inputs at vcm.
     - Linearity bench (nine levels over +-360 fF) in the CI run: 0.103, 0.106 and
       0.102 % at tt, ss_cold and ff_hot, met. A staircase whose first level had no step before it read
       0.35 to 0.58 % from the filter's lag alone (doc/notes/linearity-lead-in.md). The
       settling bench at +360 fF settles op and on at all three corners.
   * - 2
     - The baseline e = C0 - Cc moved the gain by about 5 % at the cap corners, so the
       model agreement failed.
     - serious
     - The input loop removes the e term; the model is to take Cf and residues from block runs.
     - Channel sensitivity in the CI run against 4 dC Vp / Cf with the kit's Cf at each
       corner: 197.7 mV against 200.0 at tt, 175.7 against 177.9 at ss_cold (Cf 1.124 pF)
       and 223.0 against 226.7 at ff_hot (Cf 0.882 pF), so 1.1 to 1.6 % low. The model
       bench is not built yet (signoff/pending).
   * - 3
     - An unsettled reset left a residue that followed the excitation: about 10 mV of
       offset and -31 dB of supply rejection at ff_hot.
     - serious
     - Reset timed from the clock (first clock-high interval), 10 time constants, icm reset too.
     - Settling bench: the input difference moves by at most 5.6 uV in the reset's last
       22 ns (4.8 uV at tt, 0.5 uV at ss_cold). Supply bench in the CI run: offset -1.8 to
       1.9 mV (mean and 3 sigma of 30 samples, read once the output has settled; an earlier
       window caught it still settling, doc/notes/offset-settling.md), tone rejection
       62.3 dB at worst (ff_hot) and 62.9 dB on the worst mismatch sample. The same
       30 samples at ff_hot (signoff sim, outside CI) read 59.06 dB at worst, listed in
       signoff/pending. It first read 49.3 dB at ss_cold from a
       cap-corner residue of the input CM loop (doc/notes/supply-rejection-ss-cold.md).
       Drift bench in the CI run: worst -0.44 %.
   * - 4
     - Mid-rail switches were below threshold at ss, 1.62 V, -40 C: a 1.8 V gate of
       W/L = 20 was about 0.5 Mohm, and sensitivity fell to about 115 mV.
     - serious
     - Switch table with devices chosen for that corner.
     - Switches bench, after the resets were resized: on-resistance at ss_cold at most
       0.59 kohm (in+ and icm resets), 1.14 kohm (Cf reset) and 3.41 kohm (sampler, CMFB);
       off-leakage at 85 C, 1.62 and 1.98 V, with S and 2S across, at most 348 pA (in+ and
       icm resets), 91 pA (Cf reset) and 229 pA (sampler, CMFB), all at ff and 1.62 V
       (doc/notes/reset-switch-leakage.md). Native NMOS halves leaked nA at ff_hot and were dropped
       (doc/notes/demod-switch-leakage.md). Channel at ss_cold and drift at 1.62 V, -40 C
       in the CI run: met.
   * - 5
     - The negative output settled only through the CMFB, and the output loads were
       unequal: a 1.7 % gain error with a 200 ns CM loop.
     - serious
     - Dummy capacitor on on, CM loop tau 70 ns or less, 60 degrees of CM margin.
     - Settling bench at +360 fF: op and on move by at most 0.8 uV and 2 uV in the last
       70 ns of the window. Loop bench in the CI run: CM loop phase margin 104.4 to 106.5
       degrees at a crossover of 23 to 31 MHz. Beyond the finding, a single-set CMFB left a CM error that
       followed the excitation (13 mV of offset); the CMFB is double-sampled (doc/notes).
   * - 6
     - CI did not fit in 30 minutes at the plan's rate.
     - serious
     - Per-bench channel time, a rate target of 100 us in 30 s, filter nodes from .ic.
     - First channel run: 86 s per 100 us. After a leaner phase generator, trapezoidal
       integration and a 25 ns maximum step, 28.1 s per 100 us, met
       (doc/notes/simulation-rate.md). The whole CI run took 30.7 min on 8 cores, 2 % over
       the 30 minutes aimed at, 187 of its 220 CPU minutes in the supply bench; the README
       names the runs.
   * - 7
     - start_us came out negative on a working bias.
     - serious
     - start_us counts from the end of the ramp and is 0 if already settled.
     - Startup bench in the CI run: 0 us at every corner; the measurement's own tests
       (early, late, never, from above and below, garbled and missing input) pass.
   * - 8
     - Phase timing from vbn spread 3.3 times over the corners.
     - minor
     - Phases from the 2 MHz clock; the two delays are poly-and-MIM RC stages.
     - Phasegen timing bench at tt, ss_cold and ff_hot: reset 243.0 to 246.5 ns at 50 %
       duty, gap 3.5 to 7.3 ns, drive skew 0.4 to 1.8 ns, sampler open 1.5 to 3.0 ns after
       the clock edge and 3.0 to 5.9 ns before the reset. The reset starts after the
       sampler opens, so at 45 % duty it lasts 218.0 to 221.4 ns against 225 ns, listed
       in signoff/pending; the settling bench shows it settled at 50 % duty.
   * - 9
     - Full scale at the cap-low corner needs +-0.41 V per output.
     - minor
     - The headroom budget covers +-0.41 V.
     - Settling bench at ff_hot: op - on swings 1.62 V between halves at +360 fF, that is
       +-0.41 V per output, and settles. ``make crossings`` (doc/crossings.txt, commit
       c3c5c87): at ss, 1.62 V, -40 C with cap low the swing is 1620 mV and the
       nonlinearity 0.115 %, met; at ff, 1.62 V, 85 C with cap low the high output leaves
       88 mV on the PMOS cascode and the nonlinearity is 0.794 %, missed and listed in
       signoff/pending (doc/notes/headroom-ff-low-supply.md).

Second review: the first channel
================================

A second review read the first channel's figures against the specification and the plan,
and asked for the repairs below. Figures name their run. "Schematic" and "extracted" say
whether the charge amplifier was simulated from its netlist or from its drawn layout; the
other blocks are schematics in every run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 22 40

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run here, and its result
   * - 10
     - Output headroom at ff, 1.62 V, 85 C with low passives: the PMOS cascode of the high
       output leaves saturation at +0.41 V, and the nonlinearity is 0.794 %.
     - serious
     - None taken yet. Two rebudgeted output stacks met the row on the schematic, and
       both were set aside for the supply row.
     - Headroom bench at ff_hot with vdd = 1.62 V (signoff sim, schematic, commit a3aa38e):
       PMOS cascode 50.7 mV inside triode, loop gain at full swing 13.7 dB. The attempt read
       0.107 % on the linearity bench and 58.0 dB on the supply bench at ff_hot
       (doc/notes/headroom-ff-low-supply.md). ``make crossings`` on commit 990945e also
       finds the cascode 31.7 mV out of triode at ss, 1.62 V, -40 C with low passives. A
       second attempt (commit 0823620, schematic) read 0.071 % with every output device
       73 mV or more out of triode at every corner and crossing, and was drawn (commit
       aee9503, DRC and LVS clean), but the channel with that core read about 45 dB of
       supply rejection at ss_cold at reltol 1e-4, 1e-5 and 1e-6. The row
       nonlinearity_fast_low_supply and these cases are listed in signoff/pending.
   * - 11
     - The in+ reset was slower than the amplifier branch, so its residue followed vdd.
     - serious
     - The in+ and icm resets are 48/0.15 and 48/0.4 um (NMOS and PMOS), the Cf reset
       32/0.15 and 32/0.45 um, each its own subcircuit.
     - Switches bench at ss_cold: 0.592 kohm worst (was 0.771). Settling bench at
       reltol = 1e-5: 0.01 to 0.21 uV of residue at every corner and crossing, 0.13 uV at
       45 % duty (doc/notes/reset-switch-leakage.md). Supply bench at 45 % duty (signoff sim
       with --at duty=0.45, schematic, commit b788968): 71.6 dB at ss_cold and 64.3 dB at
       ff_hot (5.3 and 12.1 uV), against 68.3 and 66.0 dB (7.7 and 10.0 uV) at 50 % in CI,
       so a reset a tenth shorter moves the line by 2.4 uV or less.
   * - 12
     - The worst mismatch sample missed the supply row at ff_hot, through a path not traced.
     - serious
     - The supply bench was found to depend on the divide-by-four's power-up state and now
       starts in the worst one (doc/notes/simulation-rate.md). The trace put the line in
       the switches' channel charge, which followed their gates' swing of vdd and differed
       between the halves (doc/notes/supply-line-trace.md). The gate drivers of the
       resets, samplers and CMFB phases now run from a 1.6 V rail held from vrefh.
     - Copies of the flattened supply decks of the CI run of commit 2b2f594 (schematic):
       the worst tt sample went from 58.9 to 65.4 dB and ff_hot from 61.6 to 66.0 dB with
       the rail (commit 1d0d745). Larger or smaller CMFB parts alone reached 59.2 to
       59.8 dB. ``make mismatch`` read 53.6 dB at worst at ff_hot before the rail (commit
       51dd05b) and 56.2 dB with 3 of 30 under 60 dB with it (commit b788968,
       doc/mismatch.txt); at tt sample 9 reads 59.8 dB. A rail whose amplifier follows vdd
       (commit 1c705fc) takes ff_hot sample 6 to 69.9 dB and leaves sample 9 at 59.6 dB.
       The same sample reads 65.0 and 67.0 dB at reltol 1e-5 and 1e-6 (commit 288bee9), so
       the bench, not only the circuit, is under review. Listed in signoff/pending.
   * - 13
     - CI did not reach the 200 CPU-minute budget, and the supply figure looked unconverged.
     - serious
     - Supply bench from power-up, offset and line over the same five periods through a
       Hann window, 50 ns maximum step, divide-by-four started in its worst state.
     - In each start state the line agrees within 0.5 dB between reltol = 1e-5 and 1e-6,
       and in the worst state also at 1e-4 (doc/notes/simulation-rate.md). Side by side at
       ff_hot the bench costs 0.74 of the earlier one, short of the half aimed at. Three
       periods in place of five, read from the CI run's waveforms, came out up to 4.1 dB
       optimistic, so the window stays. The bench is not converged at reltol = 1e-4 (tt
       sample 9 reads 59.8, 65.0 and 67.0 dB at 1e-4, 1e-5 and 1e-6), and a tighter
       tolerance costs 2.4 and 4.3 times as much, so neither repair is done. Listed in
       signoff/pending.
   * - 14
     - Leakage across the signal has the sign of S, so the demodulator keeps it.
     - serious
     - Wells on vdd, longer PMOS in the resets.
     - Switches bench at 85 C, 1.62 and 1.98 V, S and 2S across in both polarities: at most
       91 pA (Cf reset), 229 pA (samplers) and 348 pA (in+ and icm resets), against 300,
       300 and 1000 pA (doc/notes/reset-switch-leakage.md).
   * - 15
     - The input CM loop had 22 to 23 dB of gain, and its residue of the cap corners' e·Vp
       lands twice in op - on as an offset that moves with vdd.
     - serious
     - None taken yet; the cascoded amplifiers of both headroom attempts reached 48 dB
       or more and were set aside with them.
     - Loop bench at tt (signoff sim, schematic, commit a3aa38e): 22.9 dB. Offset at ff_hot
       2.96 mV on the supply bench (schematic, commit 86af8cd). The second attempt's
       amplifier read 47.5 to 49.8 dB at every corner and crossing (commit 0823620,
       schematic). Listed in signoff/pending.
   * - 16
     - The OTA sits in unity feedback through the reset switch during the reset, a loop no
       bench showed.
     - minor
     - The loop bench prints it (reset_pm_deg).
     - Loop bench at tt: 74.2 degrees (signoff sim, schematic, commit a3aa38e); 66.3 to
       74.9 degrees at the four crossings (``make crossings``, commit 990945e).
