# Mekchop datasheet

Mekchop reads a differential MEMS capacitive accelerometer and hands a differential voltage of
200 mV per 100 fF of electrode imbalance (4·dC·Vp/Cf with Vp = 0.5 V and Cf = 1 pF) to the hub's
ADC. It runs from one 1.8 V supply and a 2 MHz clock on SKY130, and takes its excitation levels
from two reference pins, never from the supply. The proof mass is driven with a 500 kHz square
wave, the two electrodes go to one folded-cascode OTA with a single feedback capacitor, and both
outputs are sampled in both half-periods. The amplifier's offset changes sign between the halves
while the signal does not, so the demodulating sample-and-hold keeps the signal and cancels the
offset (Tirupathi and Kar, "Low-offset differential output switched-capacitor interface for
micro-capacitive acceleration sensors", IET Science, Measurement and Technology, 2021, Section 3.1.2).

```
            vrefh vrefl                                      vcm
              |     |                                         |
 clk ----> phasegen ---- mass ----> [sensor C1, C2] ---> elp, eln
 (2 MHz)      |  rst, exc, sh/sl, ph1/ph2 (NMOS switch gates on a 1.51 V rail)
              v                                               v
 bias ----> chargeamp: ota + cmfb + icmfb, Cf, Ci pair, 2 x 5 pF cancellation pair,
              | op, on          reset and drive switches, dummy load on on
              v
            demod: four 0.89 pF sampling and two 2.2 pF hold capacitors
              | v1, v2
              v
            lpf: 490 kohm and 1.46 pF a side ---> outp, outn ---> hub ADC, 2 pF a side
```

## Pins

| pin | direction | level | connect to |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | the analog supply, decoupled at the hub (see Using it for tones near 500 kHz) |
| vss | supply | 0 V | the one substrate ground |
| clk | input | 0 to vdd, 2 MHz, duty 45 to 55 % | the hub's clock, whose edges time every phase; the supply figures are with clk from two sky130_fd_sc_hd__clkinv_4 on the same vdd |
| vrefh | input | 1.15 V | a reference of 100 ohm or less, which sets the excitation's high level and holds the switch-gate rail |
| vrefl | input | 0.65 V | a reference of 100 ohm or less (Vp = vrefh - vrefl sets the gain) |
| vcm | input | 0.9 V | a reference of 100 ohm or less, the common mode of the inputs and outputs |
| mass | output | vrefl to vrefh, 500 kHz | the proof mass, about 11.5 pF of sensor and pads |
| elp, eln | input | held at vcm | the sensor electrodes (C1 = C0 + dC on elp gives a positive output) |
| outp, outn | output | vcm +- 0.36 V at +-360 fF | the hub ADC's inputs, a capacitive load only |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| clock | 2 MHz, duty 45 to 55 %, edges of a few ns |
| references | vrefh 1.15 V, vrefl 0.65 V, vcm 0.9 V, each through 100 ohm with no decoupling in the testbenches |
| sensor | two electrodes of 5 pF at rest, 180 fF/g, full scale +-360 fF (+-2 g), pads of about 1.5 pF a node |
| load | 2 pF a side, tracking 2 us in every 10 us (the hub ADC) |

## Figures

The figures below come from the whole channel with every block as transistors, at the
specification's corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high)
and ff_hot (1.98 V, 85 C, resistors and capacitors low). "Extracted" means that the charge
amplifier was extracted from its layout by Magic (capacitance only, fingers merged by multiplier)
while the other blocks are their netlists with estimated wire loads. The loop and noise benches
open the loops inside that same extracted cell. The start-up bench runs the bias alone, which is
not drawn. "Schematic" means every block from its netlist, and "model" the real-number model.

Runs named below:

- CI 4cd6295 is the CI run of `make test` on commit 4cd6295 (.ci/run in a fresh clone with an
  empty HOME), with every row on the extracted core and the supply bench at its converged setting,
  clk driven through the hub's clock buffer (two sky130_fd_sc_hd__clkinv_4 on the toned vdd) and
  vdd straight from its source. At the low supply the supply bench runs from each of the four
  divide-by-four start states and every line is judged; at 1.8 and 1.98 V it starts in q1 = 1,
  q2 = 0.
- CI 4b3b477 is the same on commit 4b3b477, the same circuit with the model's parameter files
  from the extracted channel; its figures equal CI 4cd6295's wherever both ran, and its
  model_agreement row judges the shipped files as well.
- CI d8a5e7c is the CI run on commit d8a5e7c, before the 80 um NMOS drives, with the bench's own
  2 ns pulse clock and the supply bench in q1 = 1, q2 = 0 only.
- CI daf2a70 is the CI run on commit daf2a70, before the switch-gate rail moved to 1.51 V with the
  switches widened for it and before the larger hold.
- Sim c7de2d3 is `signoff sim signoff/mekchop.toml BENCH --corner C`, one run at a time, on
  commit c7de2d3 with the charge amplifier's layout key of commit 1d6c53b, so on the extracted
  core; its loop and noise runs still used the schematic's parts.
- CI 76ab06f is the CI run on commit 76ab06f, with the channel's rows on the schematic and the
  supply bench at gear, reltol 1e-4, which is not converged.

| figure | limit | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|---|
| sensitivity per +100 fF (mV) | 170 to 230 | 193.82 | 172.08 | 218.46 | extracted, CI 4cd6295 |
| | | 198.0 | 175.3 | 224.3 | schematic, CI 76ab06f |
| | | 194.08 | 172.95 | 219.09 | model, shipped parameter files (make params on commit a2616d3), model bench, CI 4b3b477 |
| model against transistors (%) | 2 max | +0.11 | +0.51 | +0.11 | the same runs, against the extracted channel's 193.86, 172.07 and 218.84 mV |
| | | +0.21 | +0.68 | +0.18 | the model bench's own parameters, CI 4b3b477 |
| sensitivity change over supply and temperature (%) | +-2 | -0.23 to 0.16 | -0.43 to 0.29 | -0.15 to 0.35 | extracted, CI 4cd6295 |
| offset, mean and 3 sigma of 30 samples (mV) | +-15 (stretch +-5) | -1.74 to 3.12 | | | extracted, CI 4cd6295 |
| offset, nominal sample (mV) | | 0.74 | -2.15 | 4.07 | extracted, CI 4cd6295 |
| 20 mV, 20 kHz supply tone rejection (dB) | 60 min | 64.96 | 67.35 to 70.95 over the four start states | 64.10 | extracted, CI 4cd6295 |
| the same, worst of 30 mismatch samples (dB) | 60 min | 60.81 (sample 19), all 30 met | | | extracted, CI 4cd6295 |
| the same at ff, 1.62 V, 85 C (dB) | 60 min | | | 61.49 to 62.44 over the four start states | extracted, CI 4cd6295 |
| the same on mismatch samples 1 to 7 at ff, 1.62 V, 85 C (dB) | 60 min | | | 62.25 to 63.37, from q1 = 1, q2 = 0 | extracted, `signoff sim ... supply --corner ff_hot --samples 7 --at vdd=1.62 --at temp=85` on commit 4cd6295 |
| nonlinearity over +-360 fF (% of full scale) | 0.5 max | 0.152 | 0.159 | 0.170 | extracted, CI 4cd6295 |
| the same at ff, 1.62 V, 85 C (% of full scale) | 0.5 max | | | 0.430 | extracted, CI 4cd6295 |
| input-referred noise above 1 kHz, estimate (aF/rtHz) | 5 max | 1.25 | 0.99 | 1.51 | extracted, CI 4cd6295 |
| noise floor of the 1 g, 34 Hz spectrum (ug/rtHz) | | 7.6 | | | model, `make spectrum` on commit a77f5a8 |
| power from supply and references (mW) | 1.6 max, at tt | 0.686 | 0.478 | 1.022 | extracted, CI 4cd6295 (the row is at tt; ss_cold and ff_hot from the same channel bench) |
| differential loop phase margin (deg) | 60 min | 89.4 | 89.3 | 89.6 | extracted, CI 4cd6295 |
| output CM loop phase margin (deg) | 60 min | 103.2 | 102.3 | 104.0 | extracted, CI 4cd6295 |
| input CM loop phase margin (deg) | 60 min | 93.9 | 93.8 | 94.3 | extracted, CI 4cd6295 |
| bias start-up after a 10 ms ramp (us) | 50 max | 0 | 0 | 0 | schematic (bias), CI 4cd6295 |
| bias reference current after start-up (uA) | 1 min | 9.99 | 7.56 | 13.18 | schematic (bias), CI 4cd6295 |
| 510 kHz tone folded to 10 kHz (dB) | 40 min, stretch | 15.4 | 14.7 | 14.9 | extracted, CI 4cd6295 |

The tables further down keep the runs they name, most of them CI daf2a70 or earlier, and were not
all run again on the widened switches.

The supply bench reads the 20 kHz line to about 1 dB. Its setting (trapezoidal integration at
reltol 1e-4 with trtol 0.5) is taken because it puts the line within 1 dB of the mean of
trapezoidal integration at reltol 1e-6 and gear at 1e-7 at the three corners and on the worst
samples (0.95 dB under the reference on tt sample 9, the closest case, on the schematic; the
matrix is in doc/notes/simulation-rate.md), and those two references differ by up to 0.5 dB
between themselves.
A figure within about 1 dB of 60 dB therefore does not say on its own which side of the limit the
circuit is. Every supply figure read before that setting used gear at reltol 1e-4, which read the
worst tt sample 7.6 dB low (59.63 against 67.24 dB), so such figures are quoted here only where
nothing better exists, and marked.

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so each phase gets a .noise from 200 kHz up and scripts/noise.tcl folds the sampled
parts. At 180 fF/g, 1.26 aF/rtHz is 7.0 ug/rtHz.

### Plots

![Transfer curve at tt](plots/transfer_tt.png)

The transfer curve holds the nine levels of the linearity bench at tt and their deviation from the
least-squares line (extracted, sim c7de2d3: 197.0 mV per 100 fF from the fit, 0.129 % of full scale
at worst). The linearity deck writes no waveform, so the plot is made from the nine levels that its
log prints. `make datasheet-plots` runs the bench again and redraws it (scripts/plot_transfer.gp).

![Output over a step at tt](plots/step_tt.png)

The step plot is the channel bench at tt (extracted, sim c7de2d3), from its channel.txt
(scripts/plot_step.gp). The grey bands are the two windows that the bench averages. The kicks every
10 us are the hub ADC's 2 pF connecting to the filter while it settles.

## Error budget

### Gain error

The ideal reading is 4·dC·Vp/Cf with the kit's Cf at the corner. The table splits the extracted
channel's reading into its parts, in % of the ideal reading.

| contribution | tt | ss_cold | ff_hot | how it is obtained |
|---|---|---|---|---|
| MIM corner on Cf (1.000, 1.124 and 0.882 pF) | 0 | -11.0 | +13.4 | the kit's cap_mim_m3_1 at the corner, against 1 pF |
| ideal reading (mV) | 200.0 | 177.9 | 226.8 | 4·dC·Vp/Cf at the corner |
| layout capacitance across Cf (13.7 fF from op to eln) | -1.31 | -1.20 | -1.52 | extracted against schematic, channel bench, CI 76ab06f |
| finite loop gain, 1/(1 + 1/L) with L = beta·A_dm/2 | -0.69 | -0.66 | -0.76 | loop bench, L = 43.2, 43.6 and 42.4 dB (extracted, CI daf2a70) |
| settling in the 730 ns window | under 0.002 | under 0.002 | under 0.002 | settling bench, at most 6 uV of movement in the last 70 ns at every corner and crossing (`make crossings`, commit 990945e) |
| input CM loop, 1 + Cf/(2K(1 + T)) - e/(K(1 + T)) | +0.24 | +0.52 | -0.09 | T = 22.9, 23.1 and 22.4 dB (loop bench, extracted, CI daf2a70), K of about 14.1, 14.9 and 12.2 pF, e = 0, -0.62 and +0.59 pF, calculated |
| filter settling in the bench's window | -0.82 | -1.2 | -0.87 | channel bench's channel.txt, extracted, sim c7de2d3 (below) |
| demodulator injection | +0.14 | +0.11 | +0.12 | demod_block bench gain 1.0014, 1.0011 and 1.0012 (schematic, sim c7de2d3) |
| sum of the parts above | -2.44 | -2.43 | -3.12 | |
| channel bench reading (mV) | 195.46 | 173.25 | 220.92 | extracted, CI daf2a70 |
| the same against the ideal reading | -2.27 | -2.64 | -2.58 | |
| rest, by difference | +0.17 | -0.21 | +0.54 | not placed |

The filter's share is the bench's and not the chip's. The channel bench averages the output from 40
to 60 us after the step, and the filter with the hub ADC's sampled 2 pF settles with a time constant
of about 10.3 us at tt (10.5 us at ff_hot). We read it from the means of channel.txt over whole ADC
periods after the step, which fall by the same ratio every period (0.380 at tt), and the settled
sensitivity is then 197.06, 175.34 and 222.86 mV. At ss_cold the ratio drifts from 0.51 to 0.41, so
that share is good to about 0.2 points. A hub that averages longer than 60 us after a step sees the
settled figure.

The MIM corner is by far the largest part. It leaves the rest of the channel -4.5 % at ss_cold and
+1.4 % at ff_hot inside the +-15 % window. The schematic reads 198.0, 175.3 and 224.3 mV in CI
76ab06f, which is the same split without the layout's share. The model carries the same terms (Cf,
L, T, K, e, the settling window, the demodulator and the filter with the ADC's load), so its
agreement row checks this table. The row judges two parameter sets at each corner. The model
bench's own come from the extracted channel itself (the OTA's gain from the change of op - on over
the change of elp - eln between the halves, T from how far the inputs' common mode follows a step
of op), so its loop gain and T differ slightly from the loop bench's. The shipped files, which the
spectrum and sweep use, take Cf with the layout's capacitance, K, e and the offsets from the same
run and the loop gains, tau and T from the loop and headroom benches (`make params`); they read
+0.11, +0.51 and +0.11 % against the extracted channel (CI 4b3b477).

### Offset

The demodulator cancels whatever repeats in both halves (the OTA's offset and the reset's
injection). What is left is what carries the excitation's sign.

| contribution | size | how it is obtained |
|---|---|---|
| input CM loop's residue on e | 4.9 mV per pF of e at tt. The nominal offsets of -2.93 mV at ss_cold and 3.27 mV at ff_hot, where e is about -0.62 and +0.59 pF, fit it | 2.44 mV with a 5.5 pF sensor (channel bench with --at rest=5.5e-12, schematic, commit 8b6c3af). The corner offsets from the supply bench (schematic, commit caf9210) |
| cancellation pair mismatch (10 units of 0.5 pF a side) | 0.67 mV sigma | the kit's MIM mismatch, calculated. The 30 tt samples give 0.70 mV sigma in all (CI 76ab06f) |
| Ci pair mismatch times e | 0.13 mV sigma at e = 0.6 pF, none at tt | calculated from the kit's MIM mismatch on 2 pF |
| demodulator injection mismatch | 0.12 mV sigma | demod_block bench, 30 samples at ff, 1.62 V, 85 C (doc/notes/demod-switch-leakage.md) |
| drive asymmetry in the layout | about 0.4 mV | cdrv couples 0.39 fF more into eln than into elp, at about 1 mV per fF (doc/notes/layout-offset-asymmetry.md) |
| reset residue | under 0.01 mV | settling bench at reltol 1e-5: 0.01 to 0.21 uV on the inputs at every corner and crossing |
| OTA offset and reset injection | cancel | mean op - on over the halves 15.2, 20.7 and 1.0 mV at +360 fF (settling bench, reltol 1e-5) |

Measured as mean and 3 sigma of the 30 samples on the schematic: -2.00 to 2.17 mV at tt (CI
76ab06f), -4.81 to -0.90 mV at ss_cold and 1.00 to 6.06 mV at ff_hot (`make mismatch`, commit
b788968), so the stretch row's 5 mV is missed at ff_hot. The extracted core reads 0.73, -2.25 and
4.18 mV on the nominal sample (supply bench, trapezoidal at reltol 1e-5, third design review) and
1.15, -2.06 and 4.28 mV from the channel bench's window at dC = 0 (sim c7de2d3). The 30 samples on
the extracted core read -1.66 to 2.92 at tt (CI daf2a70). The corner offsets are the
input CM loop's residue, and they shrink in proportion to that loop's gain, which is 22.4 to 23.1 dB
against the 40 dB that is planned.

### Noise

Split of the estimate at tt (noise bench and scripts/noise.tcl on the schematic's parts, sim c7de2d3; the extracted cell reads 1.25 aF/rtHz in all, CI daf2a70), each part
given as the input-referred density it would make alone. The parts add as squares.

| contribution | aF/rtHz |
|---|---|
| reset noise stored on the inputs (62.4 uV rms, times the gate-to-output gain of 28.1 less 2) | 1.15 |
| amplifier in the amplifying half, OTA and input CM loop together (0.718 mV rms in op - on from 200 kHz up) | 0.51 |
| sampling capacitors' kT/C (0.9 pF a side) | 0.07 |
| filter resistors (490 kohm a side since commit a46f1bf; 300 kohm in this run) | 0.05 |
| total | 1.26 |

The bench does not part the OTA from the input CM loop. At ss_cold and ff_hot the totals are 0.98
and 1.54 aF/rtHz (CI 76ab06f). The model's spectrum gives the floor in ug/rtHz
(7.59 ug/rtHz over 1 to 5 kHz with the tt estimate of 1.26 aF/rtHz injected, `make spectrum` on
commit a77f5a8). That is 8.4 % above the injected 7.0 ug/rtHz, because the hub ADC's 100 kHz
sampling folds the model's noise between 50 and 500 kHz into the band (doc/spectrum.txt).

### Supply feedthrough at 20 kHz

A 20 mV tone at 60 dB leaves 20 uV at the output. Whatever op - on carries equally in both halves
reaches the filter as a 500 kHz ripple with sidebands at 480 and 520 kHz, not as a 20 kHz line. The
line comes from what carries the excitation's sign, and the budget splits it by path. Each share is
measured as the supply-line trace measures it: nodes read 10 ns before the samplers open, times the
excitation's sign, the 20 kHz line over five periods.

| path | budget at the output | tt | ss_cold | ff_hot | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|
| excitation-signed op - on, B = (A_H - A_L)/2 | 6 uV (B of 4e-4 or less) | 2.9 (B 2.1e-4) | 6.7 (4.8e-4) | 2.4 (1.7e-4) | 16.5 (1.2e-3) |
| the demodulator's own injection | 4 uV | 0.12 | 0.09 | 0.62 | 0.11 |
| the hub ADC's fold of the 500 kHz ripple | 4 uV | 7.7 | 0.4 | 10.7 | 11.8 |
| the reset's vdd-dependent residue (45 % duty) | 3 uV | 0.3 | 0.4 | 1.5 | 0.4 |
| the input CM loop's residue on e | 3 uV | 0.3 | 3.4 | 2.0 | 5.0 |
| output line | 20 uV (60 dB) | 9.3 | 6.2 | 11.5 | 25.9 |

These are the trace of `make trace`'s bench (bench/supply_trace.sp, scripts/trace.tcl) on the
extracted core of commit 92fbcb9, at the converged setting, with the bench's pulse clock, in uV at
the output (doc/notes/supply-line-trace.md says how each share is read). The reset and input CM
shares are parts of the first. Only ff, 1.62 V, 85 C has been traced on this circuit (the 2.2 pF
hold, the 1.51 V rail and the 80 um drives of commit 4cd6295), with clk from the hub's clock buffer
and from q1 = 1, q2 = 0: signed op - on 1.8 uV, demodulator injection 0.7 uV, ADC fold 14.3 uV,
input CM residue 5.2 uV, output line 14.4 uV (copies of the flattened trace deck,
doc/notes/drive-resistance-supply-line.md).

Where this leaves the design:

- The ADC's fold is now the largest share. It comes from the 2.2 mV of op - on that follows vdd
  alike in both halves at ff, 1.62 V, 85 C, which the demodulator turns into the 500 kHz ripple.
  About half of that is the reset PMOS gates' swing to vdd coupling through the Cf reset's overlap
  into in-. A demodulator that joins the H and L samples before the hold does not help, because it
  aliases the 480 kHz sideband straight to 20 kHz (tried, 46.9 dB).
- The signed op - on is inside its budget since the NMOS drives grew from 20 to 80 um. At 20 um
  their resistance followed vdd and was as large as the references' 100 ohm.
- The input CM loop's residue on the cap-low baseline is over its budget, which a 40 dB input CM
  loop would cut.
- The CMFB's two refresh sets still serve the halves apart. Swapping them once per period, as
  planned, cost 8 to 23 dB (doc/notes/cmfb-period-swap.md).

### Supply feedthrough at 510 kHz

A tone near the excitation frequency alternates between the halves, so the demodulator passes it.
The fold bench puts 20 mV at 510 kHz on vdd and reads the 10 kHz product: 18.7, 15.3 and 18.2 dB of
rejection (schematic, CI 76ab06f, gear at reltol 1e-4, not converged), that is 2.3 to 3.4 mV at the
output, against the stretch row's 40 dB. Its split follows the same paths as the 20 kHz line, but
none of it has been traced. On the extracted core at the
converged setting it reads 17.6, 14.6 and 16.9 dB (CI daf2a70), and 15.4, 14.7 and 15.0 dB with the
larger hold and the 1.51 V rail (CI d8a5e7c), 3.4 to 3.7 mV at the output, and 15.4, 14.7 and 14.9 dB
with the 80 um drives (CI 4cd6295).

## Using it

**Sensor rest capacitance.** The cancellation pair removes 5 pF of baseline charge a side, so the
sensor's rest capacitance should be close to 5 pF. A difference e between the two leaves a common-
mode charge e·Vp on both inputs every half. The input CM loop pushes it onto its 2 pF Ci pair, so
each pF of e moves the icm node by about 0.25 V. The gain hardly moves, but the loop's finite gain
leaves part of that charge on the inputs with the sign of the excitation, and the demodulator keeps
it as offset. With a sensor of 5.5 pF a side (e = +0.5 pF) the channel at tt reads 2.44 mV at zero
input and 197.21 mV per +100 fF (channel bench with --at rest=5.5e-12, schematic, commit 8b6c3af),
where the same bench at 5 pF read -0.03 mV and 197.68 mV on commit 4883231, whose resets were
smaller. Keep e within a few tenths of a pF where the offset matters. Note that the cap corners
alone give e of about +-0.6 pF.

**Clock.** Each half-period is two clock cycles, and the reset is the first clock-high interval
of each half. At 45 % duty it lasts 218.0 to 221.4 ns, under the 225 ns planned for it, and the
supply line moves by 2.4 uV or less against 50 % duty (see the table above). Keep the duty within
45 to 55 %.

**Start-up.** The bias needs no start-up time after a 10 ms supply ramp (0 us at every corner). The
divide-by-four powers up in any of its four states, and the supply line depends on which: by up to
3.6 dB at ss_cold and 1.0 dB at ff, 1.62 V, 85 C (CI 4cd6295), and up to 8 dB at the other corners
on the circuit before the 80 um drives (doc/states.txt). The output creeps to its offset over about 60 us from
power-up and settles after a step with a time constant of about 10 us, so discard the first 70 us
after power-up and allow about 60 us after a step.

**Output.** The output is a passive filter with a source resistance of about 1.6 Mohm (the
sampling capacitors' 1.1 Mohm into the 2.2 pF holds, then 490 kohm into 1.46 pF), so it must drive a
capacitive load only. The ADC's sampling capacitor is part of the 20 kHz pole, and a sampler that
tracks for less than a few microseconds will not settle to the filter's output at ss, -40 C. The
hold takes the amplifier's offset as a 500 kHz ripple (17.4 mV peak to peak between v1 and v2 per
20 mV of offset a side, half of what an equal hold left), and the hub ADC holds a value 1.0 to
2.2 mV off the output's average per 20 mV of offset, depending on the corner and on where its sample
falls (demod_block bench, commit a46f1bf, doc/notes/filter-ripple.md).

**What not to do.**

- Do not derive vrefh or vrefl from vdd. The excitation would then carry the supply's noise at
  full gain, and vrefh also holds the switch-gate rail.
- Do not load outp or outn with a resistance or with a buffer's input bias current.
- Do not let the hub's logic put tones near 500 kHz on vdd, because the 510 kHz fold is rejected
  by only about 15 dB.
- Do not go beyond +-360 fF, because at the low cap corner full scale already swings each output
  +-0.41 V about vcm.
- Do not stop the clock while the output is in use, because every node is refreshed by it.

Gain trim (a programmable Cf) and a DAC that balances the sensor are later work. Until then the
sensitivity follows the MIM corner of Cf, as in the gain error table.

## Known limits

These are open, and signoff/pending lists each with the runs that measured it:

- The supply row at ff, 1.62 V, 85 C with low passives reads 61.49 to 62.44 dB over the four
  start states with clk from the hub's clock buffer (CI 4cd6295). With the bench's own 2 ns pulse
  it reads 60.37 to 62.75 dB (flattened supply decks, doc/notes/drive-resistance-supply-line.md),
  so at q1 = 0, q2 = 1 with that clock it is met by less than the bench's 1 dB reading accuracy.
  Two shares of the supply line are over their budgets (see Supply feedthrough at 20 kHz).
- The nonlinearity at ff, 1.62 V, 85 C with low passives reads 0.430 % against 0.5 % (CI 4cd6295),
  but the output stack has no margin at the crossings (headroom bench on commit 990945e: the PMOS
  cascode inside triode at that crossing, loop gain at full scale 13.7 to 36.9 dB against 40 dB at
  three crossings). Three attempts at a stack that fits are recorded in
  doc/notes/headroom-ff-low-supply.md.
- The input CM loop has 22.3 to 23.0 dB of gain against the 40 dB planned, 18.5 dB at the low end
  of its swing at ff_hot (loop bench, CI 4cd6295), which sets the corner offsets and the input CM
  residue.
- The supply row on the worst mismatch sample runs in CI at tt only, where sample 19 reads 60.81 dB.
  At ff, 1.62 V, 85 C samples 1 to 7 read 62.25 to 63.37 dB from q1 = 1, q2 = 0 (commit 4cd6295);
  the other 23 samples there, and every sample at ss_cold, ff_hot and tt at 1.62 V, have not run on
  this circuit. `make mismatch` last ran on the schematic at the old setting (ff_hot: 3 of 30 under
  60 dB, offset 6.06 mV as mean and 3 sigma against the stretch row's 5 mV).
- At 1.8 and 1.98 V the supply figures come from q1 = 1, q2 = 0 alone. `make states`, which runs
  all four states at every corner, last ran before the 80 um drives and with the pulse clock
  (doc/states.txt, commit cb67da5).
- CI takes longer than its 30-minute aim: 96.4 min on 8 cores and 553.3 CPU minutes (CI 4b3b477),
  89.1 min and 484.5 CPU minutes in CI 4cd6295.
  The supply bench's four start states at ff, 1.62 V, 85 C run one after the other in one deck,
  and that deck starts after the 30 mismatch samples, so it sets the end of the run.
