# The channel's rows on the extracted core

## Design

The channel's rows should run with the charge amplifier extracted from its layout. Magic gives every finger of a multi-finger MOSFET a device of its own, 232 of them in the cell against 61 in its schematic, and the channel bench at tt then took 80 s where the schematic took 48 s. With the 33 supply runs that would have put CI well past 30 minutes, so the fingers of each device were merged back into one device of the summed width with nf fingers, as the schematic writes it. The merged netlist ran the channel bench at tt in 43 s and read 195.33 mV against 195.31 mV unmerged.

## Failure

The whole CI run on commit c4e7b7f, with every channel row on the merged netlist, failed the drift row at ff, -40 C, 1.98 V: 2.544 % against 2 %, where every other supply and temperature point read under 0.3 %. The drift bench at that point (signoff sim, same commit) read:

| charge amplifier | sensitivity there | at 1.8 V, 27 C | drift |
|---|---|---|---|
| extracted, fingers merged | 226.0 mV | 220.4 mV | 2.544 % |
| extracted by signoff, fingers apart | 221.1 mV | 220.7 mV | 0.183 % |
| schematic of the same commit | 224.6 mV | 223.7 mV | 0.397 % |
| first-cut schematic (commit a674c37 netlists) | 223.2 mV | 223.0 mV | 0.091 % |

## Cause

Not found. The merged devices carry the same total width, finger count, areas and perimeters as the schematic's, but the kit's models select their bins and their width correction of the threshold from w, and a device written as w with nf is not simulated exactly as nf devices of w/nf. That may explain part of it; it does not explain why only the merged netlist moves at that one point.

## Fix

The merge was dropped. signoff/chargeamp.toml simulates signoff's own extraction, fingers apart, and its sensitivity row is met there. The channel's rows in signoff/mekchop.toml run on the schematic, which keeps CI near 30 minutes; running them on the unmerged extraction would take about 1.8 times as long. This is listed in signoff/pending.
