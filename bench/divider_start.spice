* divide-by-four power-up state q1 = q2 = 1, for the benches whose figure depends on it
* Left to itself the operating point picks a state that changes with the tolerances, and the
* supply line depends on where the hub ADC's tracking falls against the halves
* (doc/notes/simulation-rate.md), so these benches start in the worst state.
.ic v(xdut.xpg.q1)={vdd} v(xdut.xpg.q2)={vdd} v(xdut.xpg.master1)=0 v(xdut.xpg.slave1)=0
+ v(xdut.xpg.master2)={vdd} v(xdut.xpg.slave2)=0 v(xdut.xpg.latch)={vdd}
