# 500 kHz ripple at the filter input

## Design

Each hold capacitor of the demodulator takes a share of one sampling capacitor every half, with the excitation's sign applied. The signal arrives with the same sign in both halves and averages to 2S. Whatever op - on carries equally in both halves (the amplifier's offset, and its supply-dependent part) arrives with alternating sign instead, as a 500 kHz square wave. The hold and the RC filter behind it must keep that ripple away from the hub ADC, because the ADC samples every 10 us, exactly five excitation periods, and so folds the ripple's supply sidebands at 480 and 520 kHz down to 20 kHz.

## Failure

With the hold equal to the sampling capacitor (0.89 pF), each share moved the hold halfway to the new sample, and the hold kept about a third of the alternating part. The demod_block bench (20 mV of offset a side, so 40 mV in op - on) read 36.3 mV peak to peak between v1 and v2 at zero signal, and the ADC held a value 2.5 mV off the output's average. The plan's budget gives the ADC's fold 4 uV of the 20 uV line at the output, and the first cut read 9 to 20 uV of total line over the four divide-by-four states at ff_hot, set largely by where the ADC's window fell.

## Fix

The hold is now 33 x 33 um (2.2 pF, two and a half sampling capacitors), and the filter behind it 1500 squares of res_high_po (about 490 kohm) into 27 x 27 um (1.46 pF). The whole pole's capacitance stays about where it was, so the step settles as before, and the resistor with the filter capacitor and the ADC's 2 pF adds a second pole near 90 kHz.

A larger hold cuts more ripple but needs a smaller filter capacitor to keep the 20 kHz pole, and then the ADC's 2 pF, which holds its last sample for 8 us, dominates the output node and slows the step's tail. The choices we tried, on the demod_block and lpf_ac benches at tt (schematic, `signoff sim signoff/mekchop.toml BENCH --corner tt`, netlists edited in a scratch copy):

| hold, filter C, filter R | v1 - v2 ripple | ADC error | -3 dB with the hold | step tail tau |
|---|---|---|---|---|
| 21 um, 43 um, 920 sq (before) | 36.3 mV | -2.50 mV | 17.6 kHz | 10.4 us |
| 33 um, 27 um, 1500 sq (taken) | 17.4 mV | -1.84 mV | 20.6 kHz | 10.5 us |
| 36.4 um, 22 um, 2500 sq | 13.5 mV | -1.21 mV | 19.2 kHz | 12.0 us |
| 42 um, 15 um, 2400 sq | 10.5 mV | -1.18 mV | 19.6 kHz | not run |

The step tail is the time constant of the output's 10 us averages 20 to 50 us after the bench's step. The lpf_ac bench now carries the hold capacitors, so its -3 dB is the channel's; before, it left them out and read 20.0 kHz where the channel had 17.6 kHz.

With the change, the lpf_ac bench reads 20.3 to 20.8 kHz at tt, ss_cold, ff_hot and the four crossings of bench/crossings.toml, the demod_block bench reads 16.0 and 17.6 mV of hold ripple at ss_cold and ff_hot, the channel bench at tt on the extracted core reads 195.40 mV against 195.46 mV in the last CI run, and the drift bench at tt reads -0.29 to +0.16 % (signoff sim on commit a46f1bf, extracted core). The channel bench's window (40 to 60 us after the step) still sits about 1 % under the settled value, as before; that is the bench's reading and not a gain error of the circuit. The noise bench's filter term follows the new resistor (490 kohm).

The stretch row for the 510 kHz fold read 15.4, 14.7 and 15.0 dB at tt, ss_cold and ff_hot in the CI run of commit d8a5e7c, against 17.6, 14.6 and 16.9 dB in the CI run of commit daf2a70. That run also carries the 1.51 V switch-gate rail and the widened switches, so the two changes were not separated on that row.
