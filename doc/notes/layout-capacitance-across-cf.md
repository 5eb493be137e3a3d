# Layout capacitance across Cf

## Design

The gain is 2·dC·Vp/Cf, so any capacitance the layout adds between op and eln counts as part of Cf, and so does coupling from on to elp, by symmetry. Cf is 1 pF, so every 10 fF there costs 1 % of sensitivity. The ss_cold corner reads 175.3 mV on the schematic against the 170 mV limit, which leaves the layout about 3 % at most.

## Failure

The first extraction of the drawn cell put 69 fF between op and eln, and the channel bench read 185.4 mV at tt against 198.0 mV on the schematic (signoff sim signoff/chargeamp.toml channel). Scaled to ss_cold that is about 164 mV, under the limit.

## Cause

Most of it came from the capacitor units themselves. Magic extracts metal4 over metal3 as wiring capacitance (84 aF/um² plus the edge term) even inside a MIM cap, where the cap's own top plate lies between them and the kit's model already holds the capacitance. With the generator's default contact, whose metal4 covers the whole unit, that added about 24 fF to each 0.5 pF unit: 48 fF across the two Cf units. The rest was wiring: the op and eln risers ran side by side 0.4 um apart for 120 um, the array's output tracks ran its whole width, and the Cf reset switch's interleaved source and drain stripes carried metal1.

## Fix

- The top-plate contact is a narrow strip (`ccov` 4 % on the main units, 10 % on the CMFB units), which leaves about 3 fF a unit.
- The OTA's inputs reach the channel through the reset switches' risers, far from the output risers.
- Each array track runs only from its spine to the farthest unit on it, and each spine starts at its lowest track.
- The switch columns are drawn without metal1 on their stripes (`viasrc` and `viadrn` 0), with a contact and via only where a stripe meets its line.

The extraction then holds 13.7 fF between op and eln and 2.4 fF between on and elp. The channel reads 195.45 mV at tt, 173.69 mV at ss_cold and 221.13 mV at ff_hot, against 197.96, 175.34 and 224.13 mV on the schematic.

We think the metal4-over-metal3 term inside a MIM unit is counted twice by the extraction. Its remaining 3 fF a unit is left in, so the figures above are on the safe side.
