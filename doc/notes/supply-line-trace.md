# Where the 20 kHz supply line lives

## Design

A 20 mV, 20 kHz tone on vdd must leave 20 uV or less in outp - outn. Whatever repeats every half-period cancels in the demodulator, so only a part of op - on that follows the excitation and moves with vdd reaches the output. The plan splits the 20 uV into the reset's residue (5 uV), the input CM loop's residue on the cap corners' baseline (3 uV) and the mismatch path of the worst sample (8 uV).

## Failure

With the supply bench starting the divide-by-four in its worst state, the worst of the 30 tt mismatch samples reads 55.77 dB (32 uV), and 4 of the 30 are under 60 dB (signoff sim, extracted core, commit 155c9d0).

## Trace

The supply deck of a run was copied and run again with op, on, the inputs, icm, cmc, v1 and v2 saved. Each signal was read 10 ns before the samplers open at the end of every half, multiplied by the excitation's sign, and the 20 kHz line of that sequence was taken over the bench's five periods with a Hann window. A line in these products is what the demodulator keeps.

| signal, times the excitation's sign | ff_hot nominal, commit 86af8cd (schematic) | tt sample 10, commit 155c9d0 (extracted) |
|---|---|---|
| op - on | 18.5 uV | 42.6 uV |
| in+ - in- | 0.01 uV | 0.01 uV |
| (in+ + in-)/2 | 1.9 uV | 0.1 uV |
| (op + on)/2 | 0.8 uV | 5.8 uV |
| v1 - v2 | 16.6 uV | 31.5 uV |
| outp - outn (the row's figure) | 19.4 uV | 33.4 uV |

The inputs carry almost nothing at the sampling instants, so the input CM loop's residue and the reset's residue are not the path on these runs. The line is already in op - on, which with settled inputs means a charge that reaches Cf, or the output common mode, with the sign of the excitation and a size that follows vdd. The output common mode accounts for at most twice 5.8 uV. The rest has not been placed. Candidates still to be checked one by one are the clock lines that swing with the excitation (exc, excb, ph1, ph2, sh, sl), whose edges are vdd high and change direction from one half to the next, coupling into in- or op, and the CMFB's two refresh sets, which take turns with the halves.

## Fix

None yet. The row supply_rejection_mismatch is listed in signoff/pending with these figures.
