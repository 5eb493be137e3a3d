Design review of the plan
=========================

The plan of the channel was reviewed before any circuit was drawn, by reviewers who had
only the specification and the plan. Each finding below names the case that broke the
plan, the fix the plan now carries, and the run in this project that shows the fix on
transistors. Figures are from the schematic (no block is drawn yet). "CI run" is the
whole ``signoff run signoff/mekchop.toml`` of the README's test command, and its figures
are those listed in the README's table.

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
     - Linearity bench (nine levels over +-360 fF) at tt, ss_cold and ff_hot in the CI run:
       met, see nonlinearity in the README. Channel runs at +-360 fF: the settling bench
       prints the full-scale swing of op - on at tt, ss_cold and ff_hot.
   * - 2
     - The baseline e = C0 - Cc moved the gain by about 5 % at the cap corners, so the
       model agreement failed.
     - serious
     - The input loop removes the e term; the model is to take Cf and residues from block runs.
     - Channel sensitivity against 4 dC Vp / Cf in the CI run: 197.9 mV at tt against 200,
       176.2 mV at ss_cold against 179.0 (Cf 11.7 % high) and 222.7 mV at ff_hot against
       226.5 (Cf 11.7 % low). The model bench is not built yet (signoff/pending).
   * - 3
     - An unsettled reset left a residue that followed the excitation: about 10 mV of
       offset and -31 dB of supply rejection at ff_hot.
     - serious
     - Reset timed from the clock (first clock-high interval), 10 time constants, icm reset too.
     - Settling bench: the input difference moves by at most 10.4 uV in the reset's last
       22 ns (7.0 uV at tt, 5.3 uV at ss_cold). Supply bench in the CI run: see offset and
       supply rejection in the README. Drift bench in the CI run: met, worst -0.41 %.
   * - 4
     - Mid-rail switches were below threshold at ss, 1.62 V, -40 C: a 1.8 V gate of
       W/L = 20 was about 0.5 Mohm, and sensitivity fell to about 115 mV.
     - serious
     - Switch table with devices chosen for that corner.
     - Switches bench: on-resistance at ss_cold at most 1.56 kohm (input reset) and
       3.41 kohm (sampler, CMFB); off-leakage at ff_hot at most 2.7 pA. At ff with 1.62 V
       and 85 C the leakage is 48.7 and 96.7 pA against 10 pA, listed in signoff/pending.
       Channel at ss_cold and drift at 1.62 V, -40 C in the CI run: met.
   * - 5
     - The negative output settled only through the CMFB, and the output loads were
       unequal: a 1.7 % gain error with a 200 ns CM loop.
     - serious
     - Dummy capacitor on on, CM loop tau 70 ns or less, 60 degrees of CM margin.
     - Settling bench at +360 fF: op and on move by at most 0.5 uV and 3 uV in the last
       70 ns of the window. Loop bench: CM loop phase margin over 104 degrees at a
       crossover of 23 to 31 MHz. Beyond the finding, a single-set CMFB left a CM error that
       followed the excitation (13 mV of offset); the CMFB is double-sampled (doc/notes).
   * - 6
     - CI did not fit in 30 minutes at the plan's rate.
     - serious
     - Per-bench channel time, a rate target of 100 us in 30 s, filter nodes from .ic.
     - First channel run: 86 s per 100 us, then 28 s after the fixes in doc/notes. The
       CI time on 8 cores is in the README.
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
     - Phasegen timing bench: reset 243.0 to 246.6 ns at 50 % duty, gap 3.3 to 7.0 ns,
       drive skew 0.4 to 1.8 ns, sampler open 1.5 to 3.0 ns after the edge, at tt,
       ss_cold and ff_hot. The reset starts 3 to 7 ns after the clock edge, so at 45 %
       duty it is that much below 225 ns; the reset still settles (settling bench).
   * - 9
     - Full scale at the cap-low corner needs +-0.41 V per output.
     - minor
     - The headroom budget covers +-0.41 V.
     - Settling bench at ff_hot: op - on swings 1.62 V between halves at +360 fF, that is
       +-0.41 V per output, and settles. The crossing at ss transistors, cap low and 1.62 V
       is not run yet (signoff/pending).
