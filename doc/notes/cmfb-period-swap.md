# CMFB refresh sets swapped once per period

## Design

The CMFB has two refresh sets. Set A sits across the sensing pair while ph1 is high and is charged to vcm - vbn while ph2 is high, and set B does the opposite. Until now ph1 was the sampling phase of half H and ph2 that of half L, so set A always served H and set B always served L, and any difference between the sets' switch injection followed the excitation (tt sample 16 read 22.6 uV with the CMFB switches' mismatch and 18.6 uV without, doc/notes/supply-line-trace.md).

The plan asks that the sets swap once per excitation period instead. We built it this way: a toggle flip-flop in the phase generator (swap) is clocked by the reset request of half H (firstd and q1), so it changes as the reset of half H closes, while both samplers are open. The CMFB phases are

| phase | high level | logic |
|---|---|---|
| ph1 | rail (1.51 V) | (sh or sl) and swap, one AOI gate after shb and slb |
| ph2 | rail | (sh or sl) and not swap |
| ph1b | vdd | not ((sh or sl) and swap) |
| ph2b | vdd | not ((sh or sl) and not swap) |

So set A served both halves of one period and set B both halves of the next, and a difference between the sets alternated at 250 kHz. The phase generator bench showed the pattern and the timing (signoff sim signoff/mekchop.toml phasegen_timing --corner CORNER --schematic, that version of the phase generator):

| corner | phase high in four halves from an H | ph1 and ph2 both high | open after the clock edge | close after the samplers | ph against phb |
|---|---|---|---|---|---|
| tt | 2211 | 2.9 mV | 1.9 ns | 0.9 ns | 1.3 ns |
| ss_cold, slow_cold | 2211 | 2.1 mV | 3.1 ns | 1.2 ns | 1.6 ns |
| ff_hot | 2211 | 3.1 mV | 1.4 ns | 0.7 ns | 1.1 ns |
| fast_hot_low_supply | 2211 | 2.7 mV | 2.2 ns | 0.5 ns | 0.5 ns |
| slow_passives_low | 2211 | 2.2 mV | 3.1 ns | 1.2 ns | 1.6 ns |
| fast_passives_high | 2211 | 3.1 mV | 1.4 ns | 0.7 ns | 1.1 ns |

The phases open 4.1 ns or more before the reset closes at every corner, as the samplers do. The reset width (241.7 to 245.6 ns), the break-before-make gap (2.97 to 6.63 ns) and the drive skew (0.44 to 1.84 ns) stay inside their budgets at all seven points.

The flip-flop's power-up state was set with the counter's in bench/divider_start.spice.

## Failure

With the swap once per period, the supply bench reads 50 to 52 dB at every corner on the nominal run. With the same netlists and the old swap every half, it reads 57.62 dB at ff, 1.62 V, 85 C and 67.84 dB at tt. Supply bench on the schematic, nominal only (signoff sim signoff/mekchop.toml supply --corner CORNER --schematic --samples 0 with the corner's vdd and temp given by --at). The runs in the middle column are copies of the same flattened decks with only the CMFB phases changed.

| run | unchanged netlists | this change, swap every half | this change, swap once per period |
|---|---|---|---|
| ff_hot, vdd 1.62 V, 85 C | 57.75 dB | 57.62 dB | 49.90 dB |
| tt | 66.7 dB (CI, extracted) | 67.84 dB | 50.29 dB |
| ff_hot | 65.66 dB | | 50.28 dB |
| ss_cold | 74.54 dB | | 51.62 dB |

## Cause

The trace places the new line in the output common mode. Each node was read 10 ns before the samplers open, multiplied by the excitation's sign, and the 20 kHz line taken over the bench's five periods with a Hann window (ff, 1.62 V, 85 C, schematic):

| signal | swap every half | swap once per period |
|---|---|---|
| (op + on)/2, signed | 0.6 uV | 57.9 uV |
| op - on, signed | 30.0 uV | 130.2 uV |
| outp - outn | 22.8 uV | 66.9 uV |
| (op + on)/2 at the H samples, unsigned | 383 uV | 553 uV |
| (op + on)/2 at the L samples, unsigned | 383 uV | 668 uV |

The output common mode follows the tone by 0.4 to 0.7 mV in both versions. With the swap every half, the H and L samples follow it alike. With one set serving both halves of a period, they follow it by different amounts, and the difference lands on on alone (op is pinned by Cf) and so in the signal.

Our first explanation was that only half H now gets a freshly charged set. A variant that also charges the active set to vcm - vbn in every reset interval (both phases low) reads 49.68 dB with 51.3 uV of signed common mode, so that is not it. With the CMFB's transmission gates replaced by ideal switches on the same phases (1 kohm on, threshold 0.75 V, exploration only), the once-per-period swap reads 58.17 dB with 7.4 uV of signed common mode. The line is therefore made by the CMFB switches themselves (their channel charge, overlap or junctions), which now act differently at the two half boundaries of a period, and not by the way the sets share charge. Moving every PMOS gate (ph1b and ph2b among them) from vdd to the rail did not help (49.14 dB), and neither did the CMFB switches' old 4 um NMOS (51.00 dB, 51.9 uV of signed common mode). A static screen (no tone, vdd at 1.62 and 1.72 V) shows no difference between the versions (signed common mode 2e-5 and 4e-5 per volt), so the screen cannot stand in for the supply bench here.

## Fix

Not taken. The swap once per period costs 8 to 23 dB at every corner, so the phase generator keeps ph1 on half H and ph2 on half L, with the new gate levels (NMOS gates on the switch-gate rail, PMOS gates on vdd), and the comment in netlist/cmfb.spice still describes the swap every half. That version measured within 0.2 dB of the earlier netlists at ff, 1.62 V, 85 C and 1.1 dB above CI's tt figure on the schematic. It leaves the set-mismatch path (tt sample 16) that the swap once per period was meant to move, so the plan's repair stays open and is listed in signoff/pending. The next step is to find which part of the CMFB switches makes the line, for example with one half of each gate made ideal at a time, and to judge any other arrangement of the two sets (a third set, or a set recharged in the reset interval before each use) on the supply bench, since the static screen does not see the effect.
