# The model's shipped parameter files read above the drawn channel

## Design

The real-number model (model/) carries one parameter file a corner, model/typical.params, model/ss_cold.params and model/ff_hot.params, which the spectrum and sweep records use. The model_agreement row asks for the model's sensitivity within 2 % of the transistors' at each corner.

## Failure

The row passed in every CI run, but the shipped files had never been compared with the transistors. Run on the same stimulus as the model bench (0 for 70 us, then +100 fF, averages over 50 to 70 and 110 to 130 us) against the extracted channel's own run at each corner (signoff sim signoff/mekchop.toml model on commit 14fd187), they read:

| corner | shipped files | extracted channel | model against transistors |
|---|---|---|---|
| tt | 197.64 mV | 193.86 mV | +1.95 % |
| ss_cold | 176.06 mV | 172.07 mV | +2.32 % |
| ff_hot | 223.85 mV | 218.84 mV | +2.29 % |

## Cause

The files held the schematic's block runs of commit c7de2d3. Their cf_pf was the kit's MIM at the corner alone, without the 13.7 fF that the layout puts between op and eln, which the gain error table in the datasheet counts as -1.2 to -1.5 % of the gain; the loop gains were the schematic's too. The row passed because the model bench writes its own parameters from the extracted channel in each run and judged only those.

## Fix

The model bench now runs the model with the shipped file of its corner on the same stimulus and prints that error under model_error_pct as well, so the row judges both. `make params` (scripts/params.tcl) writes the three files from signoff sim of the loop, headroom and model benches of the extracted channel at each corner: Cf with the layout's capacitance, K, beta, e, the offset, injection, residue, window and the demodulator, filter and ADC values from the model bench, and the OTA's gain at zero and full swing, tau and the input CM loop gain from the loop and headroom benches. The model's equations are unchanged.

signoff sim exits 1 on a missed row, and the model bench judges the file that `make params` replaces, so the target counts a run once all its rows were measured and fails on a run that was not.

On the same transistor runs the generated files (make params on commit a2616d3) read 194.08, 172.95 and 219.09 mV: +0.11, +0.51 and +0.11 %. With dC held at 0 and at +100 fF from t = 0 and vdiff averaged over 80 to 90 us (model only, vvp on model/run.sv), they read 195.50, 174.13 and 220.84 mV, where the old files read 199.02, 177.11 and 225.74 mV. The extracted channel read 195.3, 174.0 and 220.4 mV over that window (bench sensor, hub ADC, references through 100 ohm) in the run of commit 4cd6295's circuit that first showed the fault; that transistor run was not repeated here.
