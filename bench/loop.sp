Mekchop charge amplifier: differential, output CM and input CM loop gains in the amplifying half
.param dm_ac=0 cm_ac=0 icm_ac=0 reset=0
.include amplifier.spice

.control
* differential loop
alterparam dm_ac=1
reset
ac dec 40 1k 2g
* the returned signal is what the OTA would see across its inputs
let dm = (v(elp) - v(eln))/(v(inn_gate) - v(elp))
let dm_db = db(dm)
let dm_deg = 180/pi*cph(dm)
meas ac dm_dc_db find dm_db at=1e4
meas ac dm_ugf_hz when dm_db=0
meas ac dm_phase find dm_deg when dm_db=0
let dm_pm = 180 + dm_phase
echo "dm_pm_deg = $&dm_pm"

* output CM loop
alterparam dm_ac=0
alterparam cm_ac=1
reset
ac dec 40 1k 2g
let cm = -v(cmc)/v(cmc_gate)
let cm_db = db(cm)
let cm_deg = 180/pi*cph(cm)
meas ac cm_dc_db find cm_db at=1e4
meas ac cm_ugf_hz when cm_db=0
meas ac cm_phase find cm_deg when cm_db=0
let cm_pm = 180 + cm_phase
echo "cm_pm_deg = $&cm_pm"

* input CM loop
alterparam cm_ac=0
alterparam icm_ac=1
reset
ac dec 40 1k 2g
let icm = -(v(elp) + v(eln))/(v(elp_sense) + v(eln_sense))
let icm_db = db(icm)
let icm_deg = 180/pi*cph(icm)
meas ac icm_dc_db find icm_db at=1e4
meas ac icm_ugf_hz when icm_db=0
meas ac icm_phase find icm_deg when icm_db=0
let icm_pm = 180 + icm_phase
echo "icm_pm_deg = $&icm_pm"
.endc
.end
