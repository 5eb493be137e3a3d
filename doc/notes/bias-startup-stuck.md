# Bias start-up stuck with the cascodes off

## Design

The bias is a beta multiplier whose two branches are cascoded by its own vcn and vcp. The vcn replica takes its current from vbp, and the vcp replica from vbn, so neither cascode bias exists until the core runs. A weak inverter on vbn drives the start-up device through the node kick.

## Failure

The first start-up device sat between vbp and vbn (drain on vbp, source on vbn). The operating point then came out with vbn and vbp pulled together and the mirror copy nearly off:

| corner | vbn | vbp | mirror copy |
|---|---|---|---|
| tt | 84 mV | 84 mV | 6 pA |
| ss_cold | 218 mV | 218 mV | 4 pA |
| ff_hot | 528 mV | 519 mV | 1.3 uA |

Because vbn stayed low, xmn4 could not pull vcp down, so the PMOS cascodes stayed off and nothing fed the vbp node. The start-up device only moved charge between two gate nodes.

## Fix

The start-up device now takes its current from vdd and lifts vbn (drain on vdd, source on vbn). A rising vbn turns on xmn4, which pulls vcp down, and xmn2, which pulls vbp down, so every branch conducts at once. The operating point is now the designed one at tt, ss_cold and ff_hot.

We also ran a transient from the zero-current state (vbp and vcp at vdd, vbn and vcn at 0, supply already up). The mirror copy reaches 5 uA within 50 ns at all three corners, while the same cell without the start-up device stays below 20 pA for 300 us.

## Coverage

The start-up bench starts every node at 0 V, so vbp and vcp sit at 0 V while the supply rises, and the PMOS side turns itself on. At tt and ff_hot the cell without the start-up device passes that bench. At ss_cold it does not (17 pA at the end of the run), so the ss_cold row is the one that guards the start-up device.
