# Mekchop

Mekchop is a fully differential switched-capacitor readout for a differential MEMS capacitive
accelerometer, on SKY130 at 1.8 V, for a sensor-hub ASIC. It turns the sensor's electrode imbalance
into 200 mV of differential output per 100 fF (360 mV per g at 180 fF/g) and hands it to the
hub's ADC through a 20 kHz filter, while the hub's logic shares its supply. The proof mass is driven
with a 500 kHz square wave of Vp = 0.5 V between two references, the two electrodes go to the inputs
of one folded-cascode OTA with a single 1 pF feedback capacitor, and both outputs are sampled in both
half-periods. The amplifier's offset changes sign between the halves while the signal does not, so
the demodulating sample-and-hold keeps 4·dC·Vp/Cf and cancels the offset. The technique is the
modified demodulation of Tirupathi and Kar, "Low-offset differential output switched-capacitor
interface for micro-capacitive acceleration sensors" (IET Science, Measurement and Technology,
2021), Section 3.1.2.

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

The pins, operating conditions, error budget and advice on use are in doc/datasheet.md.

## Results

The limits are the specification's. Each cell gives tt / ss_cold / ff_hot, where tt is 1.8 V and
27 C, ss_cold 1.62 V and -40 C with resistors and capacitors high, and ff_hot 1.98 V and 85 C with
them low. The columns say how the charge amplifier was simulated. Every other block is its
netlist with estimated wire loads in every column, and signoff's own lines call every row
"on the schematic" for that reason.

- Extracted: the CI run of `make test` on commit 4cd6295 (.ci/run in a fresh clone with an empty
  HOME), with the charge amplifier extracted from its layout by Magic (capacitance only, fingers
  merged by multiplier) under every row, and the supply and fold benches at their converged
  setting. The supply bench drives clk through the hub's clock buffer (two clkinv_4 of the kit's hd
  library on the toned vdd, vdd straight from its source) and, at the low supply, runs from each of
  the four divide-by-four start states, every one judged; elsewhere it starts in q1 = 1, q2 = 0.
  The start-up bench runs the bias alone, which is not drawn. The CI run of commit 4b3b477, the
  same circuit, read every figure of this column as shown.
- Schematic: the CI run on commit 76ab06f, with the rows on the charge amplifier's netlist and the
  supply and fold benches at gear, reltol 1e-4, which is not converged (marked a).
- Model: the real-number SystemVerilog model (model/) with its shipped parameter files, written by
  `make params` on commit a2616d3 from block runs of the extracted channel. Its sensitivity and
  agreement are from the CI run of commit 4b3b477, whose model_agreement row judges these files
  and the parameters that the model bench writes for itself (+0.21 / +0.68 / +0.18 %), and its
  records from `make spectrum` and `make sweep` on commit a77f5a8.

| row | limit | extracted | schematic | model |
|---|---|---|---|---|
| sensitivity per +100 fF | 170 to 230 mV | 193.8 / 172.1 / 218.5 | 198.0 / 175.3 / 224.3 | 194.1 / 173.0 / 219.1 |
| model sensitivity against the transistors | 2 % max | | | +0.11 / +0.51 / +0.11 |
| sensitivity drift over 1.62 to 1.98 V and -40 to 85 C | +-2 % | -0.23 to 0.16 / -0.43 to 0.29 / -0.15 to 0.35 | -0.21 to 0.15 / -0.42 to 0.13 / -0.19 to 0.96 | |
| offset, mean and 3 sigma of 30 mismatch samples at tt | +-15 mV (stretch +-5) | -1.74 to 3.12 | -2.00 to 2.17 | |
| 20 mV, 20 kHz supply tone rejection | 60 dB min | 65.0 / 67.4 to 70.9 (four states) / 64.1 | 67.2 / 68.6 / 65.3 (a) | |
| the same, worst of 30 mismatch samples at tt | 60 dB min | 60.8 (sample 19), all 30 met | 59.6, unmet (a) | |
| the same at ff, 1.62 V, 85 C | 60 dB min | 61.5 to 62.4 (four states) | | |
| nonlinearity over +-360 fF | 0.5 % max | 0.152 / 0.159 / 0.170 | 0.138 / 0.105 / 0.194 | 0.061 / 0.174 / 0.115 (long sweep) |
| the same at ff, 1.62 V, 85 C | 0.5 % max | 0.430 | 0.821, unmet | |
| input-referred noise above 1 kHz (estimate) | 5 aF/rtHz max | 1.25 / 0.99 / 1.51 | 1.26 / 0.98 / 1.54 | 7.6 ug/rtHz floor at tt |
| power from supply and references, at tt | 1.6 mW max | 0.686 | 0.687 | |
| differential loop phase margin at the charge amplifier's feedback factor | 60 deg min | 89.4 / 89.3 / 89.6 | 89.6 / 89.5 / 89.8 | |
| output CM loop phase margin | 60 deg min | 103.2 / 102.3 / 104.0 | 105.8 / 104.8 / 106.9 | |
| input CM loop phase margin | 60 deg min | 93.9 / 93.8 / 94.3 | 94.1 / 93.9 / 94.5 | |
| bias start-up time after a 10 ms ramp | 50 us max | 0 / 0 / 0 | 0 / 0 / 0 | |
| bias reference current at the end of start-up | 1 uA min | 9.99 / 7.56 / 13.18 | 9.99 / 7.56 / 13.18 | |
| 510 kHz supply tone folded to 10 kHz (stretch, gates nothing) | 40 dB min | 15.4 / 14.7 / 14.9, unmet | 18.7 / 15.3 / 18.2, unmet (a) | |

The supply bench reads the 20 kHz line to about 1 dB: its setting (trapezoidal integration at
reltol 1e-4 with trtol 0.5) lies within 1 dB of the mean of trapezoidal integration at 1e-6 and
gear at 1e-7 at every corner and on the worst tt sample (doc/notes/simulation-rate.md). The drawn
charge amplifier's own configuration (signoff/chargeamp.toml) runs the channel on Magic's
extraction with the fingers apart, and read 193.8 / 172.1 / 218.4 mV in the same CI run. The
model's noise floor is for the tt estimate of 1.26 aF/rtHz injected, 7.0 ug/rtHz at 180 fF/g;
the ADC's sampling folds the rest in (doc/spectrum.txt).

The full tables are `build/signoff/mekchop/spec/table.md` and `build/signoff/chargeamp/spec/table.md`
after a run. The block benches that no row uses (switches, phasegen_timing, settling, headroom)
have their figures in doc/design_review.rst and the rail bench in doc/notes/switch-gate-rail-low-supply.md.
`make crossings` keeps its record in doc/crossings.txt and `make mismatch` in doc/mismatch.txt.
How the supply row got where it is, with every earlier figure, is in
doc/notes/supply-rejection-history.md.

![Channel output over a +100 fF step at tt](doc/plots/step_tt.png)

The channel bench at tt on the extracted core (signoff sim on commit c7de2d3 with the charge
amplifier's layout key of commit 1d6c53b): the output settles to its offset, then steps by 195.5 mV at 70 us. The
kicks every 10 us are the hub ADC's 2 pF connecting to the filter. `make datasheet-plots` draws this
plot and the transfer curve of doc/datasheet.md.

## Running it

The channel at the typical corner, printing its sensitivity and power:

    make channel

Every test: the post-processors' own tests, then `signoff run` on each configuration in
`signoff/`, then the list of what is still open:

    make test

The project needs ngspice 45, the SKY130 kit (sky130A) under `PDK_ROOT`, Magic (which draws the
charge amplifier and, under signoff, extracts it), KLayout (signoff's DRC), Tcl 8.6 with tcllib,
Icarus Verilog (the real-number model), GNU make and `signoff`, the sign-off command installed on
this kind of machine. The plots need gnuplot (Debian's gnuplot-nox) and the layout picture
KLayout's Python module under `PYTHON_EXE`. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which
`make test` prints at its end.

The whole `.ci/run` on the extracted core with the converged supply bench took 96.4 min on this
machine's 8 cores and 553.3 CPU minutes of user and system time (552.2 and 1.1) (`time bash
.ci/run` on commit 4b3b477, in a fresh clone with an empty HOME, nothing else running; both
configurations SIGNOFF PASS). Its planted faults took 235 s of that, the model file's fault among
them. The run of commit 4cd6295, the same circuit without that fault, took 89.1 min and 484.5 CPU
minutes while one other ngspice run of this project, the reltol 1e-6 check below, shared the
machine for the first half hour; the two runs were not side by side, so the difference between
them is not a measured speed change. The supply bench now runs the four divide-by-four states one after the other at
ss_cold and at ff, 1.62 V, 85 C, and signoff starts those two decks after the 30 mismatch samples,
so the last 35 minutes run on two cores and set the end. The run of commit 65df714, with one start
state everywhere and the bench's pulse clock, took 50.9 min and 372.8 CPU minutes on the same
machine, and the one of commit 76ab06f (schematic rows, gear at reltol 1e-4) 28.9 min and 208.3 CPU
minutes. That is over the 30 minutes aimed at, and since such machines differ by two times or more,
this run leaves little of the 120-minute limit; it is recorded rather than bought with an
unconverged line, fewer samples or fewer start states.

The low-supply line from q1 = 1, q2 = 0 reads 62.41 dB at the bench's setting and 62.46 dB at
trapezoidal reltol 1e-6 on the same flattened deck (commit 4cd6295's netlists), and the same
circuit read in different runs of the bench moves by up to 0.7 dB with the time steps alone
(doc/notes/drive-resistance-supply-line.md).

## Layout

The charge amplifier is drawn by one Magic script, layout/chargeamp.tcl, from the kit's device
generators, and `make layout` writes build/layout/chargeamp.gds. The 0.5 pF units of Cf, the Ci
pair, the cancellation pair and the dummy load on on form one common-centroid array of 8 by 4 units
in a ring of dummies, with the transistors above it: the reset and drive switches, the input CM
amplifier, the OTA and the CMFB. The cell is 54,986 um² and passes DRC (the kit's KLayout deck and
Magic's full rules) and LVS in `signoff run signoff/chargeamp.toml`, which also simulates the
channel with the extracted cell and catches the planted layout fault (Cf's bottom plates on the
wrong output). `make extracted` writes the extraction with the fingers of each device merged by
multiplier (scripts/merge_fingers.tcl), which the channel's rows simulate at 1.24 times the
schematic's cost. doc/notes/layout-*.md describe what the first extraction showed and how the
layout was changed.

![Charge amplifier layout](doc/plots/chargeamp_layout.png)

The picture is generated by `make layout-plot` (scripts/plot_layout.py).

## Open items

Each is listed with its runs in `signoff/pending`.

- The supply row at ff, 1.62 V, 85 C is met in all four divide-by-four start states with clk from
  the hub's clock buffer, and with the bench's own pulse clock too, but at q1 = 0, q2 = 1 with the
  pulse only by 0.37 dB, inside the bench's 1 dB (doc/notes/drive-resistance-supply-line.md).
- Two shares of the supply line are over their budgets at that point: the hub ADC's fold of the
  500 kHz ripple, about half of it from the reset PMOS gates' swing to vdd, and the input CM
  residue.
- At tt and ff_hot CI runs the supply bench from one start state, and `make states` has not run on
  this circuit.
- The CMFB's refresh sets swap every half, because the swap once per period that the plan asks for
  cost 8 to 23 dB (doc/notes/cmfb-period-swap.md).
- The input CM loop has 22.3 to 23.0 dB of gain at vcm and 18.5 to 23.5 dB at the ends of its swing,
  against 40 dB, which sets the corner offsets.
- The output stack meets the low-supply nonlinearity row but not the plan's headroom
  margins at the crossings; three attempts at a new stack are recorded in
  doc/notes/headroom-ff-low-supply.md.
- The supply row on the worst mismatch sample runs in CI at tt. At ff, 1.62 V, 85 C seven samples
  have run (62.25 to 63.37 dB); `make mismatch` has not run on this circuit.
- CI takes 89 to 96 min against its 30-minute aim, which leaves little of the 120-minute limit on a
  slower machine; the supply bench's four start states, run one after the other, set its end.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one block a file: bias, ota, cmfb, icmfb, switch, chargeamp, demod, phasegen, lpf and the channel mekchop |
| bench/ | ngspice decks; the channel benches share rig.spice (sources in fixture.spice, sensor in sensor.spice, hub ADC in hub_adc.spice) |
| layout/ | the Magic script of the drawn charge amplifier |
| model/ | the real-number SystemVerilog model, its runner and the parameter files that `make params` writes |
| scripts/ | Tcl post-processors (tone rejection, nonlinearity, noise estimate, start-up time, finger merge, model bench, parameter files), plot scripts |
| tests/ | tests of the post-processors, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations (the channel, the drawn charge amplifier), the locked limits and the pending list |
| doc/ | datasheet, design review table, design notes, crossings and mismatch records, plots |
