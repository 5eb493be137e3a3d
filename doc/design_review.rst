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
   * - 14a
     - The input CM loop had 22 to 23 dB of gain, and its residue of the cap corners' e·Vp
       lands twice in op - on as an offset that moves with vdd.
     - serious
     - None taken yet; the cascoded amplifiers of both headroom attempts reached 48 dB
       or more and were set aside with them.
     - Loop bench at tt (signoff sim, schematic, commit a3aa38e): 22.9 dB. Offset at ff_hot
       2.96 mV on the supply bench (schematic, commit 86af8cd). The second attempt's
       amplifier read 47.5 to 49.8 dB at every corner and crossing (commit 0823620,
       schematic). Listed in signoff/pending.
   * - 14b
     - The OTA sits in unity feedback through the reset switch during the reset, a loop no
       bench showed.
     - minor
     - The loop bench prints it (reset_pm_deg).
     - Loop bench at tt: 74.2 degrees (signoff sim, schematic, commit a3aa38e); 66.3 to
       74.9 degrees at the four crossings (``make crossings``, commit 990945e).

Third review: the drawn core's landing
======================================

The third review read the drawn core's netlists, notes and CI run, ran the supply deck at several
integration settings and the channel with the extracted core at a tight one, and drafted the
plan's supply budget again. A reviewer with no part in the plan then worked cases through the
draft by hand. Findings 17 to 20 were faults of that draft and are fixed in the plan, and
finding 21 was run after finding 19. The last two rows of the second part are numbered 14a and
14b, so that 15 to 21 keep the numbers of this review. "CI on the extracted core" is the CI run
of the commit that puts the chargeamp layout key into the channel configuration and the supply
and fold benches on their converged setting. "Sim c7de2d3" is
``signoff sim signoff/mekchop.toml BENCH --corner C`` on commit c7de2d3 with that layout key.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 22 40

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Test or run here, and its result
   * - 15
     - CI's supply figure was the integrator's, not the circuit's. tt sample 9 read 59.63 dB at
       gear and reltol 1e-4 (CI), 66.92 dB at gear 1e-6, 67.24 dB at trapezoidal 1e-6 and
       67.45 dB at gear 1e-7, so the row read a miss on a sample that meets it by 7 dB. chgtol
       1e-16 left it at 63.8 to 65.5 dB.
     - serious
     - The supply and fold benches run trapezoidal integration at reltol 1e-4 with trtol 0.5,
       the cheapest setting whose line lies within 1 dB of the mean of trapezoidal at 1e-6 and
       gear at 1e-7 at the three corners and on the worst samples. The two references differ by
       up to 0.5 dB themselves, so figures near the limit are read to about 1 dB. The supply
       deck's old claim of agreement within 0.4 dB is gone.
     - Review runs on the circuit of commit 76ab06f (schematic): trapezoidal at 1e-4 with trtol 1
       read 66.77 dB on sample 9 at 1.28 times CI's cost side by side, and 70.22, 73.95 and
       64.53 dB at tt, ss_cold and ff_hot against references of 75.15 and 65.33 dB at ss_cold and
       ff_hot. trtol 0.5 and reltol 5e-5 read within 0.3 to 0.9 dB at 1.5 times the cost.
       The setting's own matrix against the references:
       +0.42, -0.61 and +0.38 dB at tt, ss_cold and ff_hot, -0.95 dB on tt sample 9 and +0.01 dB
       on the fold bench at tt, at 1.47 and 1.56 times the cost of gear at 1e-4 side by side
       (schematic, commit c7de2d3, doc/notes/simulation-rate.md). In use in the CI run of commit
       daf2a70.
   * - 16
     - The channel's rows stayed on the schematic because of an unconverged drawn-core figure.
       The merged extraction read 54.56 dB at ff_hot at gear 1e-4, while the channel with
       signoff's own extraction at trapezoidal 1e-5 reads 67.14, 70.34 and 64.99 dB at tt,
       ss_cold and ff_hot (offset 0.73, -2.25 and 4.18 mV).
     - serious
     - The chargeamp cell's layout key and its merged extraction (``make extracted``) are in
       signoff/mekchop.toml, so every channel row runs on the extracted core, the 30 mismatch
       samples included. The loop and noise benches open the loops inside the extracted cell
       (scripts/open_loops.tcl), and the start-up bench runs the bias alone, which is not drawn.
       The merged extraction reads Magic's own, fingers apart, within 0.16 dB on the supply
       bench at ff_hot at the converged setting (doc/notes/extracted-core-rows.md).
     - Sim c7de2d3 (extracted): sensitivity 195.46, 173.25 and 220.92 mV and power 0.686 mW at
       tt, nonlinearity 0.129 % at tt and 0.224 % at tt, 1.62 V, 85 C. CI on the extracted core:
       sensitivity 195.5, 173.3 and 220.9 mV, supply rejection 66.7, 70.2 and 64.6 dB,
       nonlinearity 0.129, 0.113 and 0.181 %, loop margins 89.3 deg or more, model within
       0.46 % (CI daf2a70).
   * - 17
     - The draft budgeted the wrong quantity. It put a 20 kHz line on any vdd dependence of
       op - on common to both halves, but through the demodulator's shares such a term is a
       500 kHz carrier with sidebands at 480 and 520 kHz. A_H = A_L = 0.022 gives no line, while
       A_H = +0.007 and A_L = -0.007 meet the draft and give 98 uV (46 dB).
     - serious
     - The budget is on what carries the excitation's sign, B = (A_H - A_L)/2, 4e-4 or less,
       measured as the supply-line trace does at a converged setting. A two-run static bench
       prints B as a screen only.
     - Built: the trace and the screen (see the repairs below). The signed share reads 2.4 to
       6.7 uV at the three corners and 16.5 uV at ff, 1.62 V, 85 C (commit 92fbcb9, extracted),
       over its 6 uV at ss_cold and there; listed in signoff/pending.
   * - 18
     - Three first-order paths had no budget line. The demodulator's switches inject after the
       sign (ff_hot: 11.6 uV in v1 - v2 against 1.1 uV in signed op - on). The CMFB's refresh
       sets serve H and L apart (sample 16: 22.6 uV with their mismatch, 18.6 uV without). The
       hub ADC's 10 us window folds the 500 kHz ripple's sidebands to 20 kHz (9.0 to 19.8 uV over
       the four divide-by-four states at ff_hot).
     - serious
     - A budget line for each (demodulator injection 4 uV, ADC fold 4 uV). The CMFB's sets swap
       once per whole period, so each serves one H and one L. The 500 kHz ripple into the filter
       is cut, for example with a hold larger than the sampling capacitor. The four counter
       states run once a corner at the converged setting, and the worst stays in CI.
     - Partly: the trace's budget lines, the larger hold and the four-state runs are in; the
       CMFB swap once per period cost 8 to 23 dB and was not taken, and the ADC's fold stays over
       its budget (see the repairs below, and signoff/pending).
   * - 19
     - The switch-gate rail is in dropout at 1.62 V, and headroom and supply were never shown
       together. The 1.6 V rail passes the tone at 1.62 V, so at tt or ff at 1.62 V the gates
       follow vdd as before the rail (tt samples 16 and 26 read 58.9 and 59.1 dB with the gates
       on vdd at CI's old setting). The only output stack that met the headroom row read 44.8 dB
       at ss_cold on its drawn core at every setting.
     - serious
     - A rail regulated below the tone's trough at 1.62 V (about 1.5 V), with the switch table
       met again at that gate drive at ss, 1.62 V, -40 C. tt and ff at 1.62 V run with their
       worst samples in ``make mismatch`` and in the crossings. Any headroom change is judged on
       the supply bench at 1.62 V as well.
     - Partly: the rail regulates at 1.51 V down to 1.60 V and the switch table holds at that
       drive (see the repairs below). The third headroom attempt missed, so
       nonlinearity_fast_low_supply stays listed; make mismatch has not run on this circuit.
   * - 20
     - CI's CPU budget cannot hold with a converged supply bench: 242 CPU minutes at the drawn
       core's landing, 190 of them in the 33 supply runs, and a setting 1.28 to 1.43 times as
       costly on the extracted core (1.24 times) gives 300 to 360 CPU minutes.
     - serious
     - The 30 samples stay, since fewer would ease the row. The 30-minute aim is recorded as
       missed, with its figures, and the rest of CI stays as lean as it is.
     - CI on the extracted core (commit daf2a70): 46.6 min on 8 cores and 343.8 CPU minutes of user
       and system time, recorded in the README. The last CI run
       before it (commit 76ab06f, schematic rows, gear 1e-4) took 28.9 min and 208.3 CPU minutes.
   * - 21
     - The supply row misses at ff, 1.62 V, 85 C, a point inside the specification's ranges
       that no row ran. The supply deck at trapezoidal 1e-4 with trtol 1 (schematic, nominal
       sample) read 59.24 dB there with low passives, against 64.53 dB at ff_hot's 1.98 V. tt at
       1.62 V read 67.61 dB, tt sample 9 66.39 dB and tt sample 16 73.17 dB.
     - serious
     - Kept as the locked row supply_rejection_fast_low_supply (ff_hot's process and passives at
       1.62 V and 85 C, 60 dB). The rail and supply-path repairs of findings 18 and 19 are to
       close it.
     - Met with clk from the hub's clock buffer: 61.74 to 62.41 dB over the four start states
       (extracted, doc/notes/drive-resistance-supply-line.md); 60.37 to 62.75 dB with the bench's
       pulse, inside the bench's 1 dB at (0, 1).
   * - 22
     - Shipped model files lacked the layout's 13.7 fF across Cf: +1.95 to +2.32 %.
     - serious
     - Files from extracted block runs (make params); the model bench judges them.
     - +0.11 to +0.51 % (doc/notes/model-parameter-files.md).

Smaller points taken into the plan: with feedback from op alone the loop gain is beta·A_dm/2, so
40 dB at full scale needs about 70 dB of differential OTA gain, not 63. The model carries the
input CM loop's factor 1 + Cf/(2K(1 + T)) - e/(K(1 + T)), which is +0.24, +0.52 and -0.09 % at
tt, ss_cold and ff_hot with the loop bench's T of 22.4 to 23.1 dB (sim c7de2d3, doc/datasheet.md).
The input loop's 40 dB must hold over an icm swing of about +-0.28 V. Two devices near weak
inversion need about 154 mV each at 85 C, so the headroom budget no longer asks for a folding source
30 to 50 mV above saturation. The plan puts the MIM corner's share of sensitivity at -11.3 % and
+13.9 %, and the kit's Cf of 1.124 and 0.882 pF at ss_cold and ff_hot gives -11.0 % and +13.4 %.

Repairs of the supply path and the headroom row
===============================================

Each repair that findings 17 to 19 and 21 asked for, with the run that shows it. "Extracted" runs
are on the drawn core after its switch columns were widened (commit cb67da5 and later, same
netlists); the other blocks are schematics in every run. "States" is ``make states`` on commit
cb67da5 (doc/states.txt), the supply bench from each of the four divide-by-four states.

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 40

   * - Finding
     - Repair
     - Taken
     - Run and result
   * - 17
     - The supply-line trace share by share at the converged setting (scripts/trace.tcl on
       bench/supply_trace.sp, ``make trace``), and the static screen B = (A_H - A_L)/2
       (bench/supply_screen.sp).
     - yes
     - Trace on the extracted core of commit 92fbcb9 (doc/notes/supply-line-trace.md): signed
       op - on 2.9, 6.7, 2.4 and 16.5 uV at tt, ss_cold, ff_hot and ff, 1.62 V, 85 C, 9.2 uV on tt
       sample 30, against 6 uV. The screen has the trace's sign everywhere and its size within
       1.8 times (tt: -1.35e-4 against -2.0e-4).
   * - 18
     - A budget line for the demodulator's own injection (4 uV).
     - yes
     - Traced at 0.09 to 0.62 uV at the three corners and at ff, 1.62 V, 85 C (commit 92fbcb9,
       extracted), within budget.
   * - 18
     - The 500 kHz ripple into the filter cut with a hold larger than the sampling capacitor.
     - yes
     - Hold 2.2 pF (was 0.89 pF), filter 490 kohm and 1.46 pF (was 300 kohm and 3.7 pF). The
       demod_block bench's hold ripple falls from 36.3 to 17.4 mV at tt, the 20 kHz pole is
       20.3 to 20.8 kHz at every corner and crossing, the step's tail stays at 10.5 us, the
       channel at tt reads 195.40 mV and the drift at tt -0.29 to +0.16 % (commit a46f1bf,
       doc/notes/filter-ripple.md). The ADC's fold falls from 7.66 to 5.69 uV at tt and from
       11.8 to 9.0 uV at ff, 1.62 V, 85 C (trace, extracted), still over its 4 uV, and is listed
       in signoff/pending.
   * - 18
     - The CMFB's refresh sets swapped once per whole period.
     - no
     - Built and measured (doc/notes/cmfb-period-swap.md): 49.9 to 51.6 dB at every corner
       against 57.6 to 74.5 dB with the swap every half (schematic). The CMFB switches make the
       line (58.2 dB with them ideal). The sets still swap every half, and the repair is listed
       in signoff/pending.
   * - 18
     - The four divide-by-four states once a corner at the converged setting, the worst kept in
       CI.
     - yes
     - CI's supply bench runs all four states at the low supply (ss_cold and ff, 1.62 V, 85 C) and
       q1 = 1, q2 = 0 elsewhere. ``make states`` runs them at every corner; its record
       (doc/states.txt, commit cb67da5) predates the drive change and the hub's clock.
   * - 19
     - A switch-gate rail that regulates over the whole supply range, the tone's trough at
       1.62 V included.
     - yes
     - The rail sits at 1.51 V with 86 to 87 mV of headroom at 1.60 V, and rejects the tone at
       1.62 V by 42.2 dB at ss_cold, 38.7 dB at tt and 29.4 dB at ff (rail bench, schematic,
       doc/notes/switch-gate-rail-low-supply.md). NMOS gates swing to it and PMOS gates to vdd.
   * - 19
     - The switch table met again with that gate drive at ss, 1.62 V, -40 C.
     - yes
     - Switches bench (commit cb67da5, schematic): in+ and icm resets 0.606 kohm, Cf reset
       1.24 kohm, samplers and CMFB 4.34 kohm; leakage at 85 C 218 pA (Cf reset), 238 pA
       (samplers) and 818 pA (in+ and icm resets). The layout's switch columns were widened to
       match (DRC clean, LVS match, 54,986 um2).
   * - 19
     - Headroom, third attempt: the stack judged on the supply bench at 1.62 V and on the headroom
       bench, on the drawn core.
     - no
     - The second attempt's stack with a regulated rail met nonlinearity_fast_low_supply (0.149 %,
       drawn) but read 1.17 % of nonlinearity and 44.39 dB at ss_cold on its drawn core, because
       its folding node leaves the reset loop at 43 degrees and an 83 uV reset residue
       (doc/notes/headroom-ff-low-supply.md). Listed with its three attempts.
   * - 19
     - The input CM loop at 40 dB or more over its icm swing.
     - no
     - The loop bench now prints the gain at the ends of the swing: 18.5 to 23.6 dB there and
       22.4 to 23.1 dB at vcm (extracted). The cascoded amplifier that reads 46 to 50 dB goes
       with the stack of the third attempt. Listed.
   * - 21
     - supply_rejection_fast_low_supply met in CI, every start state judged.
     - yes
     - The supply bench drives clk through the hub's clock buffer and runs the four states at the
       low supply; see the row below and the README's table for its figures.
   * - 21
     - NMOS drives 80 um, so that their vdd-dependent resistance stays under the references'.
     - yes
     - Signed op - on 13.2 to 1.8 uV, row 58.58 to 62.41 dB from (1, 0), drive skew 0.3 to
       1.2 ns (extracted, doc/notes/drive-resistance-supply-line.md).
   * - 19, 21
     - ``make mismatch`` on the extracted core at ss_cold, ff_hot, and tt and ff at 1.62 V; then
       ``make crossings`` again.
     - not run
     - make mismatch is about 1000 CPU minutes and has not run on this circuit; it is listed in
       signoff/pending. The target now gives each case its supply and temperature.
