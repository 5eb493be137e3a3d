# Reset switches: leakage at low supply and injection balance

## Design

Three transmission gates close together on rst. The in+ reset and the icm reset tie their nodes to vcm, and the Cf reset shorts Cf from in- to op. The first two must be 650 ohm or less at ss, 1.62 V, -40 C over 0.54 to 1.26 V, so that the passive branch settles faster than the amplifier. The Cf reset has a 2 kohm budget. When open at 85 C, at 1.62 or 1.98 V and with S or 2S across (S = 0.41 V), the in+ and icm resets may leak 1 nA. The Cf reset sits across the signal, so its limit is 0.3 nA. The switches bench prints both tables.

| subcircuit | used by | NMOS W/L (um) | PMOS W/L (um) | worst on-resistance at ss_cold | worst off-leakage (ff, 1.62 V, 85 C) |
|---|---|---|---|---|---|
| switch_vcm_reset | in+ reset, icm reset | 48/0.15 | 48/0.4 | 0.592 kohm | 348 pA |
| switch_cf_reset | Cf reset | 32/0.15 | 32/0.45 | 1.136 kohm | 91 pA |

Both replace switch_mid (16/0.15 and 32/0.35), which read 0.771 kohm.

## Failure

We first widened the old gate at L = 0.35. With the PMOS at W = 40 it came to 654 ohm and leaked 1.13 nA at ff, 1.62 V, 85 C with 1.31 V on one side, which is over the 1 nA limit. The old gate itself leaked 0.91 nA there, three times the Cf reset's limit. The old bench stopped at 1.26 V and at a 0.72 V difference, so it read only 192.5 pA.

## Cause

With vdd at 1.62 V the open PMOS gate is only 0.31 V above a side at vcm + S. At 85 C and the ff corner, an lvt PMOS at L = 0.35 then conducts about 28 pA per um of width below threshold. Its threshold rolls off steeply at the shortest length: at the same W the leakage falls four times at L = 0.4 and ten times at L = 0.45. At 1.98 V every gate leaks 20 pA or less, mostly through its junctions.

## Fix

The PMOS of both resets are longer (0.4 and 0.45 um), and the lost conductance comes back mostly from a wider NMOS, which adds no leakage at vcm + S.

## Injection balance

When the reset opens, each gate leaves its channel charge on in+ and in-, and the difference (Qp - Qn)/Cf lands on op - on. It repeats every half, so the demodulator cancels it, but it uses up output swing. More NMOS in the Cf reset moves op - on up and more PMOS moves it down. With switch_vcm_reset fixed, we read the mean of op - on over the two halves at +360 fF (settling bench, reltol = 1e-5):

| Cf reset, NMOS/PMOS W (um), PMOS L | tt | ss_cold | ff_hot |
|---|---|---|---|
| old switch_mid on all three resets | 22.8 mV | 31.6 mV | 0.2 mV |
| 16/32, 0.4 | | | -26.8 mV |
| 24/32, 0.45 | | | -15.0 mV |
| 24/48, 0.45 | | | -62.2 mV |
| 48/48, 0.4 (same as the vcm reset) | | | -9.6 mV |
| 32/32, 0.45 (taken) | 15.2 mV | 20.7 mV | 1.0 mV |

At the crossings the chosen sizes read -4.3 mV (ff, 1.62 V, 85 C), 26.9 mV (ss with low passives) and 0.2 mV (ff, 1.98 V with high passives), against -3.6, 38.4 and 3.6 mV with the old gates. The high output at ff, 1.62 V, 85 C goes up by 0.4 mV.

## Simulation tolerance

At the settling bench's default tolerances these figures are not trustworthy. The 16/32 um Cf reset read +4.5 mV of op - on at default tolerances, where reltol = 1e-5 and 1e-6 both read -26.8 mV. At ff_hot the reset residue read 4.8 to 11.1 uV from one size to the next, where every size read 0.01 to 0.21 uV at reltol = 1e-5 over the corners and crossings (0.13 uV at 45 % clock duty). Compare sizes at reltol = 1e-5. On the chosen sizes, the bench as it stands reads 2.0 to 9.7 uV at the three corners and 0.7 to 4.8 uV at the crossings.

## Gate load

Compared with the old gates, rst now carries 2.7 times the gate charge and rstb 1.45 times. The phasegen timing bench's loads were raised to 350 and 560 fF to match. Its smallest gap between the reset opening and the excitation is 2.80 ns at ff, 1.62 V, 85 C, against a 2 ns minimum (it was 3.45 ns).
