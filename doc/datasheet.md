# Mekchop datasheet

Mekchop reads a differential MEMS capacitive accelerometer and gives a differential voltage of
200 mV per 100 fF of electrode imbalance (4·dC·Vp/Cf with Vp = 0.5 V and Cf = 1 pF) to the
hub's ADC. It runs from one 1.8 V supply and a 2 MHz clock, and takes its excitation levels from
two reference pins, never from the supply.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog supply, shared with nothing else on the die but the hub's decoupling |
| clk | input | 0 to vdd, 2 MHz, duty 45 to 55 % | every phase is timed from its edges |
| vrefh, vrefl | input | 1.15 V and 0.65 V | excitation levels; Vp = vrefh - vrefl sets the gain |
| vcm | input | 0.9 V | input and output common mode |
| mass | output | vrefl to vrefh, 500 kHz | proof-mass drive for about 11.5 pF of sensor and pad |
| elp, eln | input | vcm | sensor electrodes; C1 = C0 + dC on elp gives a positive output |
| outp, outn | output | vcm +- 0.36 V at +-360 fF | RC output, pole near 20 kHz with the ADC's 2 pF a side |

## Operating figures

Figures of the schematic from the CI run of commit c3c5c87 (the README's results), over the specification's
corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 85 C,
res and cap low).

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sensitivity per +100 fF (mV) | 170 to 230 | 197.7 | 175.7 | 223.0 |
| sensitivity change over supply and temperature (%) | +-2 | -0.16 to 0.37 | -0.44 to 0.06 | -0.17 to 0.18 |
| offset, mean and 3 sigma of 30 samples (mV) | +-15 | -1.83 to 1.92 | | |
| 20 mV, 20 kHz supply tone rejection (dB) | 60 min | 74.6 | 78.5 | 62.3 |
| the same, worst of 30 mismatch samples (dB) | 60 min | 62.9 | | 59.1, unmet |
| nonlinearity over +-360 fF (% of full scale) | 0.5 max | 0.103 | 0.106 | 0.102 |
| input-referred noise above 1 kHz, estimate (aF/rtHz) | 5 max | 1.25 | 0.99 | 1.53 |
| power from supply and references (mW) | 1.6 max | 0.644 | 0.446 | 0.929 |
| full-scale output swing of op - on at +360 fF, between halves (V) | | 1.43 | 1.27 | 1.62 |
| 510 kHz tone folded to 10 kHz (dB), not a limit | 40 (stretch) | 16.7 | 16.6 | 16.3 |

At the crossings of `make crossings` (doc/crossings.txt, schematic) the nonlinearity is 0.072 to
0.115 % except at ff, 1.62 V, 85 C with low passives, where it is 0.794 %, over the 0.5 % limit:
there the positive output's top of +0.41 V leaves the OTA's PMOS cascode too little voltage, and
the outer 90 fF steps at +-360 fF come out 5 % short. The same measure over levels two to
eight of that run (+-270 fF) is 0.17 %, computed from its printed levels, not a bench of its own.
The miss is listed as unmet in signoff/pending.

The specification's mismatch rows run at tt. The same 30 samples at ff_hot (signoff sim
signoff/mekchop.toml supply --corner ff_hot, schematic, commit c3c5c87) reject the supply tone by
59.06 dB at worst, 3 samples under 60 dB, with an offset of 0.95 to 5.64 mV (mean and 3 sigma).
That miss is listed as unmet in signoff/pending; mismatch at ss_cold has not been run.

Power at ss_cold and ff_hot is printed by the channel bench but only the tt figure is a row.
The swing is from the settling bench (signoff sim) and the ff_hot mismatch figure from the signoff sim
run named above; the rest is from the CI run. The noise is an
estimate: ngspice has no periodic noise analysis, so each phase gets a .noise from 200 kHz up
and the post-processor folds the sampled parts (scripts/noise.tcl).

## Using it

The sensor's rest capacitance should be close to 5 pF a side, because the cancellation pair
removes that much baseline charge. A difference e between the two leaves a common-mode charge
e·Vp on both inputs every half, which the input CM loop pushes onto its 2 pF Ci pair, so each pF
of e moves the icm node by about 0.25 V. The gain hardly moves, but the loop's finite gain leaves
part of that charge on the inputs with the sign of the excitation, and the demodulator keeps it
as offset. With a sensor of 5.5 pF a side (e = +0.5 pF) the channel at tt reads 2.44 mV at zero
input and 197.21 mV per +100 fF (channel bench with --at rest=5.5e-12, schematic, commit
8b6c3af), where the same bench at 5 pF read -0.03 mV and 197.68 mV on commit 4883231, whose
resets were smaller. So e should stay within a few tenths of a pF
where the offset matters; the input CM loop's gain is listed as unmet in signoff/pending, and a
higher gain would shrink this offset in proportion.

The output is a passive filter with a source resistance of about 1.4 Mohm, so it must drive a
capacitive load only. The ADC's sampling capacitor is part of the 20 kHz pole, and a sampler
that tracks for less than a few microseconds will not settle to the filter's output at
ss, -40 C.

Gain trim (a programmable Cf) and a DAC that balances the sensor are later work. Until then the
sensitivity follows the MIM capacitor's process corner (Cf is 11.7 % high at the high cap corner
and 11.7 % low at the low one), which is the largest part of the +-15 % window.
