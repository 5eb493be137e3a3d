# The supply line at ff, 1.62 V, 85 C with the hub's clock buffer

## Design

The proof mass and the cancellation pair's plates are driven between vrefh and vrefl by two switch pairs whose gates swing between ground and vdd (excb for the mass in the phase generator, exc for the cancellation drive in the charge amplifier). The NMOS of each pair is now 80 um wide, about 28 ohm at ss, 1.62 V, -40 C, where it was 20 um and 113 ohm. The supply bench drives clk as the hub does, through two sky130_fd_sc_hd__clkinv_4 on the toned vdd, with vdd straight from its source (hub_fixture in bench/fixture.spice). At the low supply its nominal run starts from each of the four divide-by-four states in turn, and every line is judged by the row.

## Failure

With clk from the clock buffer and vdd from its source, the locked row supply_rejection_fast_low_supply failed in three of the four start states: 58.58 dB from (1, 0) and 59.34 dB from (1, 1) (supply bench, ff_hot at 1.62 V and 85 C, extracted core, commit 8aa1ab8 with the new fixture). The bench's own 2 ns pulse through 50 ohm and vdd through 1 ohm had read 60.0 to 61.6 dB over the states, inside the bench's 1 dB accuracy.

## Cause

The supply-line trace (bench/supply_trace.sp, scripts/trace.tcl) of the same case from (1, 0) read 22.3 uV at the output: 13.2 uV of excitation-signed op - on (budget 6), 14.9 uV of the hub ADC's fold of the 500 kHz ripple (budget 4), 0.6 uV of demodulator injection and 5.2 uV of input CM residue. The part of op - on that follows vdd in both halves read 2.34 mV, which is what the ADC folds.

Copies of the flattened trace deck with one group of phase-generator devices moved from vdd to a clean 1.62 V source, or to the switch-gate rail, placed each share:

| change, from (1, 0) | output line | signed op - on | ADC fold | op - on in both halves |
|---|---|---|---|---|
| none | 22.3 uV | 13.2 uV | 14.9 uV | 2.34 mV |
| every phase-generator PMOS on a clean supply | 7.4 uV | 4.4 uV | 7.5 uV | 1.15 mV |
| the two drive inverters on a clean supply | 15.1 uV | 4.8 uV | 14.4 uV | 2.25 mV |
| the two drive inverters on the switch-gate rail | 15.0 uV | 0.4 uV | 14.6 uV | 2.28 mV |
| only the mass drive's inverter on the rail | 35.9 uV | 29.4 uV | 14.8 uV | 2.32 mV |
| only the cancellation drive's inverter on the rail | 19.9 uV | 17.6 uV | 14.7 uV | 2.31 mV |
| the drive inverters on the rail, rstb's driver on a clean supply | 6.6 uV | 1.4 uV | 7.5 uV | 1.19 mV |
| drives on vdd, both NMOS drives 80 um | 14.3 uV | 2.9 uV | 14.3 uV | 2.23 mV |

The signed share is the drives'. Each drive's NMOS has its gate at vdd and its source at vrefl, so its resistance follows vdd, and at 20 um it was as large as the references' own 100 ohm. The mass and the cancellation drive each put a signed line of their own into op - on, of opposite sign, which left 13 uV between them. With both gates on the rail the share vanishes, but the NMOS then conducts only near the top of a swing that the rail's 150 mV dip at the samplers' edge makes smaller still, and the two drives crossed mid-step 7 to 24 ns apart against the 2 ns budget. An 80 um NMOS on vdd keeps the share at 2.9 uV and the drive skew at 0.3 to 1.2 ns.

Half of the part that both halves carry comes from rstb, the reset PMOS gates' swing to vdd. A PMOS dummy on in- driven by rstb made it larger (2.75 mV at 18 um), and one on in+ made it smaller only slowly (2.00 mV at 45 um), so the Cf reset's PMOS overlap on in- is the main path. A PMOS gate must end at vdd for the switches' leakage, so this share stays, and the fold with it.

## Fix

Both NMOS drives are 80 um (netlist/phasegen.spice, netlist/chargeamp.spice), and the layout's drive columns were redrawn with 16 fingers of 5 um (layout/chargeamp.tcl, LVS match). Timing bench: drive skew 1.23 / 0.32 / 1.17 ns at tt / ss_cold / ff_hot (was 0.44 / 1.84 / 0.71 ns), gap 4.36 / 6.38 / 3.36 ns. The trace of the same case now reads 14.4 uV at the output: 1.8 uV signed, 14.3 uV of fold, 0.7 uV of demodulator injection and 5.2 uV of input CM residue.

Supply bench at ff, 1.62 V, 85 C on the extracted core, one flattened deck per start state (the deck of `signoff sim signoff/mekchop.toml supply --corner ff_hot --samples 0 --at vdd=1.62 --at temp=85` with the state list reordered), and the same decks with the bench's pulse fixture in place of hub_fixture:

| start state (q1, q2) | hub's clock buffer, before | hub's clock buffer, now | bench pulse, before | bench pulse, now |
|---|---|---|---|---|
| (1, 0) | 58.58 dB | 62.41 dB | 60.02 dB | 62.75 dB |
| (1, 1) | 59.34 dB | 61.82 dB | 60.23 dB | 61.11 dB |
| (0, 0) | not run | 61.74 dB | 60.30 dB | 61.04 dB |
| (0, 1) | not run | 61.74 dB | 61.57 dB | 60.37 dB |

The "before" columns are the bench's own runs of the previous circuit: the hub clock from this change's first runs, the pulse from doc/states.txt (commit cb67da5). The row is met in every state with either drive, but with the pulse the margin at (0, 1) is inside the bench's 1 dB, and the fold, now the largest share, decides the spread between the states.

## Not taken

Releasing the reset's PMOS before its NMOS (rst behind an RC of about 20 ns, the drives' RC lengthened to follow it, 12 to 28 ns of PMOS-first over the corners with a 4.6 to 7.2 ns gap to the drives) lets the reset loop take up the PMOS gates' kick. It halved the part that both halves carry (1.15 mV) and the fold (7.9 uV), but the signed share rose to 7.2 uV, and the output line from (1, 0) read 15.4 uV. From (0, 0) with the hub's clock it read 60.94 dB against 61.74 dB without it, and from (0, 1) with the pulse 68.71 dB against 60.37 dB. It was not taken.

A demodulator that joined each period's H and L samples with the hold at the next reset, so that no 500 kHz ripple reaches the filter, read 46.9 dB from (1, 0), 12 dB worse. Joining samples 1 us apart sums the 480 kHz sideband of the part that both halves carry and aliases it to 20 kHz at a gain of 2 sin(pi 20 kHz 1 us), 0.126, where the filter had attenuated it before the ADC folded it. A larger hold cuts the ripple but moves the output pole down with it (17.1 kHz at 4.4 pF with the resistor unchanged, demod_block bench), since the switched-capacitor pole dominates.

## In CI

The CI run of commit 4cd6295 (signoff's own supply deck, four states one after the other) read 61.98, 61.49, 61.62 and 62.44 dB from (1, 0), (1, 1), (0, 0) and (0, 1), within 0.7 dB of the flattened decks above; the same circuit moves that much between decks with the time steps alone. The same run read 65.0 dB at tt and 64.1 dB at ff_hot from (1, 0), against 68.2 and 67.8 dB in the CI run of commit d8a5e7c with the pulse clock and 20 um drives; which of the two changes lowered them has not been run apart. Both stay over the 60 dB row.
