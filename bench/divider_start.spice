* divide-by-four power-up state, for the benches whose figure depends on it
* Left to itself the operating point picks a state that changes with the tolerances, and the
* supply line depends on where the hub ADC's tracking falls against the halves
* (doc/notes/simulation-rate.md), so these benches start in a chosen state. start_q1 and
* start_q2 pick one of the four counter states. The default is the worst for the binding row, the
* low-supply point of ff_hot (60.02 dB against 60.23 to 61.57 dB, doc/states.txt); tt and ss_cold
* read their worst in other states, 1.1 and 4.6 dB under this one.
.param start_q1=1 start_q2=0
.ic v(xdut.xpg.q1)={start_q1*vdd} v(xdut.xpg.q2)={start_q2*vdd}
+ v(xdut.xpg.master1)={(1-start_q2)*vdd} v(xdut.xpg.slave1)={(1-start_q1)*vdd}
+ v(xdut.xpg.master2)={start_q1*vdd} v(xdut.xpg.slave2)={(1-start_q2)*vdd}
+ v(xdut.xpg.latch)={start_q1*vdd}
