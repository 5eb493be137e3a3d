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

Figures from the CI run of commit 76ab06f (the README's results), over the specification's corners:
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap
low). Every figure is the schematic's except the second line, which runs the channel with the
charge amplifier extracted from its layout.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sensitivity per +100 fF (mV) | 170 to 230 | 198.0 | 175.3 | 224.3 |
| the same, charge amplifier extracted (mV) | 170 to 230 | 195.4 | 173.2 | 220.9 |
| sensitivity change over supply and temperature (%) | +-2 | -0.21 to 0.15 | -0.42 to 0.13 | -0.19 to 0.96 |
| offset, mean and 3 sigma of 30 samples (mV) | +-15 | -2.00 to 2.17 | | |
| 20 mV, 20 kHz supply tone rejection (dB) | 60 min | 67.2 | 68.6 | 65.3 |
| the same, worst of 30 mismatch samples (dB) | 60 min | 59.6, unmet | | |
| nonlinearity over +-360 fF (% of full scale) | 0.5 max | 0.138 | 0.105 | 0.194 |
| the same at ff, 1.62 V, 85 C (% of full scale) | 0.5 max | | | 0.821, unmet |
| input-referred noise above 1 kHz, estimate (aF/rtHz) | 5 max | 1.26 | 0.98 | 1.54 |
| power from supply and references (mW) | 1.6 max | 0.687 | | |
| 510 kHz tone folded to 10 kHz (dB), not a limit | 40 (stretch) | 18.7 | 15.3 | 18.2 |

The supply rejection is read with the phase generator's divide-by-four started in its worst
power-up state, because the line depends on where the hub ADC's tracking falls against the
halves. Its worst mismatch sample at tt misses 60 dB, and at ff, 1.62 V, 85 C the OTA's PMOS
cascode leaves saturation at the top of the swing (doc/notes/headroom-ff-low-supply.md). Both
misses are listed in signoff/pending. The switches' gates swing to an internal 1.6 V rail, not
to vdd, which passes 48.5 to 51.5 dB less of a 20 kHz supply tone into their charge injection
(rail bench at tt and ff_hot, schematic, commit 1c705fc). At 1.62 V the rail sits about 10 mV under vdd and follows it. The supply figures above are read at
reltol = 1e-4, where the supply bench is not converged: its worst tt sample of commit 288bee9
reads 59.8, 65.0 and 67.0 dB at 1e-4, 1e-5 and 1e-6, and other runs move by more in either
direction (doc/notes/simulation-rate.md), so they can be several dB off. The same 30 mismatch samples at ss_cold and ff_hot
(doc/mismatch.txt, commit b788968) reach 61.5 dB at worst at ss_cold, but at ff_hot 3 of them
miss 60 dB (56.2 dB at worst, sample 6, which reads 69.9 dB with the rail of commit 1c705fc) and the offset spans 1.0 to 6.1 mV as mean and 3 sigma. The noise is an estimate: ngspice has no periodic noise
analysis, so each phase gets a .noise from 200 kHz up and the post-processor folds the sampled
parts (scripts/noise.tcl).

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
