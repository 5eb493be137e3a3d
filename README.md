# Mekchop

Mekchop is a fully differential switched-capacitor readout for a differential MEMS capacitive
accelerometer, on SKY130 at 1.8 V, for a sensor-hub ASIC. The proof mass is driven with a
500 kHz square wave of Vp = 0.5 V between two bench references, the two electrodes go to the
inputs of one folded-cascode OTA with a single 1 pF feedback capacitor, and both outputs are
sampled in both half-periods. The amplifier's offset changes sign between the halves while the
signal does not, so the demodulating sample-and-hold keeps 4·dC·Vp/Cf (200 mV per 100 fF) and
cancels the offset. The technique is the modified demodulation of Tirupathi and Kar,
"Low-offset differential output switched-capacitor interface for micro-capacitive acceleration
sensors" (IET Science, Measurement and Technology, 2021), Section 3.1.2.

```
            vrefh vrefl                                      vcm
              |     |                                         |
 clk ----> phasegen ---- mass ----> [sensor C1, C2] ---> elp, eln
 (2 MHz)      |  rst, exc, sh/sl, ph1/ph2                     |
              v                                               v
 bias ----> chargeamp: ota + cmfb + icmfb, Cf, Ci pair, 2 x 5 pF cancellation pair,
              | op, on          reset and drive switches, dummy load on on
              v
            demod: four sampling and two hold capacitors
              | v1, v2
              v
            lpf: 300 kohm and 3.7 pF a side ---> outp, outn ---> hub ADC, 2 pF a side
```

## Results

Figures of the schematic (no block is drawn yet), from the CI run of `make test` on
RESULT_RUN. The limits are the specification's; the full table with every corner is
`build/signoff/mekchop/spec/table.md` after a run.

RESULT_TABLE

## Running it

The channel at the typical corner, printing its sensitivity and power:

    make channel

Every test: the post-processors' own tests, then `signoff run` on each configuration in
`signoff/`, then the list of what is still open:

    make test

The project needs ngspice 45, the SKY130 kit (sky130A) under `PDK_ROOT`, Tcl 8.6 with tcllib,
GNU make and `signoff`, the sign-off command installed on this kind of machine. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which `make test` prints at its end.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one block a file: bias, ota, cmfb, icmfb, switch, chargeamp, demod, phasegen, lpf and the channel mekchop |
| bench/ | ngspice decks; the channel benches share rig.spice (sources in fixture.spice, sensor in sensor.spice, hub ADC in hub_adc.spice) |
| scripts/ | Tcl post-processors (tone rejection, nonlinearity, noise estimate, start-up time) |
| tests/ | tests of the post-processors, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table, design notes |

## Simulation rate and CI time

RESULT_SPEED
