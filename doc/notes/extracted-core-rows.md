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

### Fingers merged by multiplier

The kit's MOSFETs are subcircuits whose mismatch term divides by sqrt(l w mult), and ngspice multiplies a subcircuit instance by m. So scripts/merge_fingers.tcl (tests in tests/merge_fingers.test) merges the fingers of Magic's extraction differently: fingers with the same model, gate, bulk, w and l between the same two nets become one instance with m = N and mult = N. Each finger keeps its own w and l, so the model picks the same bin and the same narrow-width correction as for the unmerged extraction, the mismatch of the group is that of N fingers, and each net keeps the summed junction area and perimeter of its fingers. The 330 wiring capacitors pass through unchanged.

The drift bench at ff, -40 C, 1.98 V on commit 288bee9 plus the script (signoff sim with the chargeamp cell given as layout and, for the merged run, as the project's extraction; one core each, one after another, with other work on the machine):

| charge amplifier | sensitivity there | at 1.8 V, 27 C | drift | time |
|---|---|---|---|---|
| extracted by Magic, fingers apart (244 MOSFETs) | 221.21 mV | 220.66 mV | 0.249 % | 277 s |
| extracted by Magic, merged by multiplier (82 instances) | 221.19 mV | 220.61 mV | 0.261 % | 151 s |
| schematic | 226.05 mV | 223.97 mV | 0.926 % | 122 s |

The merged netlist reads the unmerged one's sensitivity within 0.05 mV and its drift within 0.012 points, at 0.55 of its cost and 1.24 times the schematic's.

### The supply bench on the drawn core

The merged netlist was then tried as the channel's charge amplifier for every row (`make extracted`, and a copy of signoff/mekchop.toml whose chargeamp cell also names the layout and the merged netlist). On commit caf9210 the supply bench (signoff sim, CI's setting of gear at reltol = 1e-4) read:

| corner | schematic | drawn core, merged |
|---|---|---|
| tt | 67.25 dB, -0.08 mV | 60.86 dB, 0.61 mV |
| ss_cold | 68.62 dB, -2.93 mV | 67.34 dB, -2.22 mV |
| ff_hot | 65.25 dB, 3.27 mV | 54.56 dB, 4.05 mV |

At ff_hot the drawn core misses the supply row by 5.4 dB. The same bench was found not to be converged at this tolerance (doc/notes/simulation-rate.md), so the table cannot say how much of the gap is the layout's and how much the integrator's. The channel's rows therefore stay on the schematic, and `make extracted` stays a design-time target until the supply bench reads a converged line.

### Every row on the drawn core

Once the supply bench was converged (doc/notes/simulation-rate.md, the converged setting), the merged extraction was judged again on that bench. At ff_hot it reads signoff's own extraction, fingers apart, within 0.16 dB (64.60 against 64.44 dB, and 57.95 against 57.88 dB at 1.62 V and 85 C), so the 54.56 dB of the table above was the integrator's. The channel configuration now gives the chargeamp cell its layout and this netlist as its extraction, and `make test` builds it before signoff. The loop and noise benches open the loops inside the same cell (scripts/open_loops.tcl finds the devices by their nets), so they run on the extraction too. The start-up bench runs the bias alone, which is not drawn.
