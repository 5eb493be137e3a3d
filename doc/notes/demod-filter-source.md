# Output filter: the demodulator is a high-impedance source

## Design

The hold capacitors drive the filter resistors directly. Each hold node is refreshed once a half-period by a sampling capacitor Cs, which moves a charge of Cs times the difference between the new sample and the node. For signals well below 1 MHz this acts like a resistor of 1/(f·Cs), that is 1/(1 MHz × 0.89 pF) = 1.1 Mohm, in series with the filter resistor.

## Failure

The first filter put the RC pole alone at 20 kHz: 300 kohm and 24.5 pF a side, with the ADC's 2 pF. In the demodulator testbench the output step reached 63 % after 35.5 us instead of 8 us. Averaged over 80 to 100 us it read only 0.924 of the expected 2S, and a channel run that allows 60 us per input step would have lost about 18 % of its sensitivity.

## Cause

The filter capacitance is charged through the 1.1 Mohm switched-capacitor source as well as the 300 kohm resistor. With 26.5 pF in all the time constant becomes roughly 26.5 pF × 1.4 Mohm, near 37 us, close to what the step response showed.

## Fix

The filter capacitor is sized for the two resistances together. With 3.7 pF a side, the ADC's 2 pF and 300 kohm, the output pole is 19.3 kHz in `bench/lpf_ac.sp` (which drives the filter through 1/(f·Cs), using the kit's MIM density at each corner) and 20.0 kHz from the step response in `bench/demod_block.sp`. The RC alone now sits near 92 kHz.

The cap corners move Cs and the filter capacitors together, so the dominant product stays put. Only the resistor corner moves the pole, which stays between 19.2 and 19.4 kHz over the three corners.

The price is less filtering of the 500 kHz ripple that the amplifier offset leaves at the hold nodes, since the RC alone attenuates it about 5 times rather than 25. With 20 mV of output offset it is about 6.5 mV peak to peak on outp - outn, and the hub ADC, which samples at one instant, held a value 1.3 to 2.7 mV below the average in the testbench (the error depends on where its sample falls in the ripple). The ripple scales with the amplifier's output offset.
