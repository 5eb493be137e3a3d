* divide-by-four power-up state, for the benches whose figure depends on it
* Left to itself the operating point picks a state that changes with the tolerances, and the
* supply line depends on where the hub ADC's tracking falls against the halves
* (doc/notes/simulation-rate.md), so these benches start in a chosen state. start_q1 and
* start_q2 pick one of the four counter states. The supply deck sets them itself and runs all four
* at the low supply.
.param start_q1=1 start_q2=0
.ic v(xdut.xpg.q1)={start_q1*vdd} v(xdut.xpg.q2)={start_q2*vdd}
+ v(xdut.xpg.master1)={(1-start_q2)*vdd} v(xdut.xpg.slave1)={(1-start_q1)*vdd}
+ v(xdut.xpg.master2)={start_q1*vdd} v(xdut.xpg.slave2)={(1-start_q2)*vdd}
+ v(xdut.xpg.latch)={start_q1*vdd}
