Mekchop charge amplifier: noise of the amplifying half and of the reset, for the noise estimate
* ngspice has no periodic noise analysis, so each phase gets a .noise from 200 kHz up (the
* correlated double sampling of the reset removes what lies below) and the post-processor folds it.
.param dm_ac=0 cm_ac=0 icm_ac=0 reset=0
.include amplifier.spice
* KLU breaks .noise
.option sparse

.control
* amplifying half
noise v(op,on) vcm0 dec 20 200k 10g
setplot noise2
let amp = onoise_total
echo "amp_noise_v = $&amp"

* gain from a voltage at the OTA's input to the output
alterparam dm_ac=1
reset
ac lin 3 9k 11k
let gain = mag(v(op,on)/(v(inn_gate) - v(eln)))
meas ac noise_gain find gain at=10k

* reset: what is left on the inputs when it opens
alterparam dm_ac=0
alterparam reset=1
reset
noise v(eln,elp) vcm0 dec 20 200k 10g
setplot noise4
let stored = onoise_total
echo "reset_noise_v = $&stored"
.endc
.end
