# Slow proof-mass and cancellation drives at ss, -40 C

## Design

The proof mass and the cancellation pair's plates are driven between vrefh and vrefl by an inverter-like pair of switches whose sources sit on the references.

## Failure

With a standard-threshold NMOS of W = 10 to vrefl, the source sat at 0.65 V and the body effect left about 0.17 V of overdrive at ss, 1.62 V, -40 C. The falling mass step had a 50 ns time constant, and the mass and cancellation drives crossed mid-step 6 to 8 ns apart against the 2 ns budget.

## Fix

Both drives use an lvt NMOS of W = 20 and an lvt PMOS of W = 60, L = 0.35 (about 100 to 120 ohm at ss_cold). Their thresholds still leave a dead band around mid-supply, so neither drive conducts from vrefh to vrefl during an edge. The timing bench now gives a drive skew of 0.4 ns at tt, 1.8 ns at ss_cold and 0.7 ns at ff_hot.
