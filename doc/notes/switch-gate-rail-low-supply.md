# Switch-gate rail at the low supply

## Design

The NMOS gates of the resets, the demodulator's samplers and the CMFB (rst, sh, sl, ph1, ph2) swing to a rail that the phase generator regulates from vrefh (switch_rail in netlist/phasegen.spice). The PMOS gates (rstb, shb, slb, ph1b, ph2b) swing to vdd. The rail now sits at 1.51 V, so that it still regulates at the trough of the 20 mV tone on a 1.62 V supply.

## Failure

At 1.6 V the rail was in dropout at 1.62 V: its pass device was fully on, the rail sat 7 to 13 mV under vdd and passed the tone (0.6 to 1.6 dB of rejection at 20 kHz), so the gates followed vdd there as they did before the rail existed. The locked row supply_rejection_fast_low_supply (ff_hot's process and passives at 1.62 V and 85 C) reads 57.95 dB in CI against 60 dB, and 57.75 dB on the schematic (signoff sim signoff/mekchop.toml supply --corner ff_hot --schematic --samples 0 --at vdd=1.62 --at temp=85, netlists before this change).

## Cause

Lowering the divider's target alone did not get the rail out of dropout at ss, -40 C. The amplifier's PMOS mirror diode (standard device, W/L = 2/0.5) needed about 1.15 V at 1.4 uA there, which left the drain of the input device on vrefh (1.15 V) about 50 mV above the tail, in triode. The loop gain at 1.62 V fell to -50 dB and the rail sat at 1.53 V with no regulation.

## Fix

The divider targets 1.51 V, and the amplifier's load is an lvt pair at W/L = 2/1. The longer load also brought back most of the supply rejection that the lvt devices lost at ff_hot. The pass device stays 22 um wide: at 33 and 66 um the rejection at 1.62 V moved by less than 0.6 dB, because the amplifier's gain sets it there. The rail bench now prints its loop gain, phase margin and rejection at the corner's vdd and again at 1.62 V, and the headroom at 1.62 V and at the tone's trough (1.60 V).

Rail bench (signoff sim signoff/mekchop.toml rail --corner CORNER --schematic, crossings with bench/crossings.toml):

| corner | rail | loop gain at 1 kHz | phase margin | rejection at 20 kHz | at 1.62 V: loop gain | rejection | headroom | headroom at 1.60 V |
|---|---|---|---|---|---|---|---|---|
| tt | 1.514 V | 52.2 dB | 72.9 deg | 49.2 dB | 38.4 dB | 38.7 dB | 107 mV | 87 mV |
| ss_cold, slow_cold | 1.513 V | 43.4 dB | 86.7 deg | 42.2 dB | 43.4 dB | 42.2 dB | 107 mV | 87 mV |
| slow_passives_low | 1.513 V | 42.1 dB | 77.0 deg | 42.5 dB | 42.1 dB | 42.5 dB | 107 mV | 87 mV |
| ff_hot | 1.518 V | 43.1 dB | 66.3 deg | 47.5 dB | 28.3 dB | 29.4 dB | 105 mV | 86 mV |
| fast_hot_low_supply | 1.515 V | 28.3 dB | 75.4 deg | 29.4 dB | 28.3 dB | 29.4 dB | 105 mV | 86 mV |
| fast_passives_high | 1.517 V | 43.5 dB | 75.5 deg | 45.1 dB | 29.7 dB | 30.6 dB | 106 mV | 86 mV |

At the rail's level an lvt NMOS at ss, -40 C stops conducting near 0.8 V, where the PMOS still fights its body effect, so the switches were widened. A rail-high PMOS gate was tried first and put the samplers at 2.8 nA of leakage at ff, 1.62 V, 85 C, which is why the PMOS gates stay on vdd. The switches bench now drives the NMOS gates from a copy of the rail and the PMOS gates from vdd. It also solves to about 1 uV (reltol 1e-6, vntol 1e-10): each closed switch carries 1 mV, and at the default tolerances the in+ reset read 1.51 or 0.61 kohm on the same netlist depending on the solution path.

| switch | NMOS W/L | PMOS W/L | worst on-resistance at ss, 1.62 V, -40 C (limit) | leakage at 85 C, worst of 1.62 and 1.98 V (limit) |
|---|---|---|---|---|
| in+ and icm reset (switch_vcm_reset) | 126/0.15 (was 48) | 112/0.4 (was 48) | 0.606 kohm (0.65) | 818 pA (1000) |
| Cf reset (switch_cf_reset) | 85/0.15 (was 32) | 75/0.45 (was 32) | 1.243 kohm (2) | 218 pA (300) |
| sampler (demod_switch) | 24/0.15 (was 4) | 8/0.35 | 4.338 kohm (5) | 238 pA (300) |
| CMFB (switch_small) | 24/0.15 (was 4) | 8/0.35 | 4.338 kohm (5) | 238 pA |

The on-resistances are those of ss_cold and slow_cold, and slow_passives_low reads 0.603, 1.235 and 4.322 kohm (switches bench, commit cb67da5, schematic). The in+ reset's NMOS is 126 um rather than the 128 um first chosen, because 12 fingers of 10.5 um keep the drawn column within 15 um of its substrate tap (LU.2); it reads 0.606 kohm. The leakage figures are those of ff_hot and the two fast crossings, all at 1.62 V. The Cf reset's halves were scaled by the same factors as the in+ reset's to keep the injection balance between in- and in+.

The drivers were sized for the new gate loads (rstb 1.3 pF, rst 0.93 pF, ph1 and ph2 0.52 pF). The rail dips by about 130 mV when the reset closes and is back within 0.6 mV when it opens (phasegen_timing bench), so the reset's release sees the regulated level.

With the gates on this rail and the CMFB swap every half, the supply bench at ff, 1.62 V, 85 C reads 57.62 dB against 57.75 dB before (schematic, nominal, a copy of the flattened deck), so at that point the gate drive is not what limits the row. The CMFB's swap once per period, which the plan asked for with this change, cost 8 to 23 dB on the nominal runs and was not taken (doc/notes/cmfb-period-swap.md).
