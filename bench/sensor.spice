* bench accelerometer: two 5 pF electrodes on one proof mass, with pads
* v(accel) is the imbalance dC in pF: C1 = rest + dC, C2 = rest - dC, with rest 5 pF unless set.
.subckt sensor mass elp eln accel params: rest=5p

* pads, bond and board
cpadm mass 0 1p
rbondm mass pm 5
cboardm pm 0 0.5p
cpadp elp 0 1p
rbondp elp pp 5
cboardp pp 0 0.5p
cpadn eln 0 1p
rbondn eln pn 5
cboardn pn 0 0.5p

* rest capacitance
c1 pm pp {rest}
c2 pm pn {rest}

* imbalance, up to 360 fF
* The moving part is a fixed capacitor driven by a scaled copy of the electrode voltage, so its charge is
* dC(t) (vmass - velectrode) exactly, which a behavioural ddt() did not give.
cd1 kp pp 360f
bd1 kp 0 v = v(pp) + v(accel)/0.36*(v(pm)-v(pp))
cd2 kn pn 360f
bd2 kn 0 v = v(pn) - v(accel)/0.36*(v(pm)-v(pn))
.ends
