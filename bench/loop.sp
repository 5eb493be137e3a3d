Mekchop charge amplifier: differential, output CM and input CM loop gains in the amplifying half, and the reset loop
.param dm_ac=0 cm_ac=0 icm_ac=0 reset=0
.include amplifier.spice

.control
* Each analysis is preceded by an operating point that must land at the clocked circuit's
* levels. Newton can still fail and fall back to a transient start that leaves the bias off,
* so a bad point is retried with the output offset moved by 1 uV, at most four times. A point
* still bad after that prints a zero margin, so the row fails instead of judging a dead bias.

* differential loop
alterparam dm_ac=1
reset
set tries = 0
repeat 5
  let nudge = $tries*1e-6
  alter vshift dc = $&nudge
  op
  if (abs(v(op) - v(vcm)) lt 0.05) and (abs(v(on) - v(vcm)) lt 0.1) and (abs(v(icm) - v(vcm)) lt 0.2) and (v(vdd) - v(vbp) gt 0.3)
    break
  end
  let next = $tries + 1
  set tries = "$&next"
end
echo "dm_retries = $tries"
if $tries ge 5
  echo "dm_pm_deg = 0"
end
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
set tries = 0
repeat 5
  let nudge = $tries*1e-6
  alter vshift dc = $&nudge
  op
  if (abs(v(op) - v(vcm)) lt 0.05) and (abs(v(on) - v(vcm)) lt 0.1) and (abs(v(icm) - v(vcm)) lt 0.2) and (v(vdd) - v(vbp) gt 0.3)
    break
  end
  let next = $tries + 1
  set tries = "$&next"
end
echo "cm_retries = $tries"
if $tries ge 5
  echo "cm_pm_deg = 0"
end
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
set tries = 0
repeat 5
  let nudge = $tries*1e-6
  alter vshift dc = $&nudge
  op
  if (abs(v(op) - v(vcm)) lt 0.05) and (abs(v(on) - v(vcm)) lt 0.1) and (abs(v(icm) - v(vcm)) lt 0.2) and (v(vdd) - v(vbp) gt 0.3)
    break
  end
  let next = $tries + 1
  set tries = "$&next"
end
echo "icm_retries = $tries"
if $tries ge 5
  echo "icm_pm_deg = 0"
end
ac dec 40 1k 2g
let icm = -(v(elp) + v(eln))/(v(elp_sense) + v(eln_sense))
let icm_db = db(icm)
let icm_deg = 180/pi*cph(icm)
meas ac icm_dc_db find icm_db at=1e4
meas ac icm_ugf_hz when icm_db=0
meas ac icm_phase find icm_deg when icm_db=0
let icm_pm = 180 + icm_phase
echo "icm_pm_deg = $&icm_pm"
* a 60 degree loop settles close to one pole at its crossover
let icm_tau = 1e9/(2*pi*icm_ugf_hz)
echo "icm_tau_ns = $&icm_tau"

* the same loop at the ends of its swing: icm moved by the excitation's charge on the Ci pair
* while the sensing inputs stay on vcm
foreach shift 0.28 -0.28
  if $shift gt 0
    set side = high
  else
    set side = low
  end
  alter vicmshift dc = $shift
  set tries = 0
  repeat 5
    let nudge = $tries*1e-6
    alter vshift dc = $&nudge
    op
    if (abs(v(op) - v(vcm)) lt 0.05) and (abs(v(on) - v(vcm)) lt 0.1) and (abs(v(icm) - v(vcm) - $shift) lt 0.05) and (v(vdd) - v(vbp) gt 0.3)
      break
    end
    let next = $tries + 1
    set tries = "$&next"
  end
  echo "icm_{$side}_retries = $tries"
  let icm_at = (v(icm) - v(vcm))*1000
  echo "icm_{$side}_mv = $&icm_at"
  ac dec 10 1k 100k
  let icms = -(v(elp) + v(eln))/(v(elp_sense) + v(eln_sense))
  meas ac icm_{$side}_db find vdb(icms) at=1e4
end
alter vicmshift dc = 0

* reset: the OTA in unity feedback through the Cf reset switch, in+ and icm on vcm
alterparam icm_ac=0
alterparam dm_ac=1
alterparam reset=1
reset
set tries = 0
repeat 5
  let nudge = $tries*1e-6
  alter vshift dc = $&nudge
  op
  if (abs(v(op) - v(vcm)) lt 0.05) and (abs(v(on) - v(vcm)) lt 0.1) and (abs(v(icm) - v(vcm)) lt 0.2) and (v(vdd) - v(vbp) gt 0.3)
    break
  end
  let next = $tries + 1
  set tries = "$&next"
end
echo "reset_retries = $tries"
if $tries ge 5
  echo "reset_pm_deg = 0"
end
ac dec 40 1k 2g
let rloop = (v(elp) - v(eln))/(v(inn_gate) - v(elp))
let rloop_db = db(rloop)
let rloop_deg = 180/pi*cph(rloop)
meas ac reset_ugf_hz when rloop_db=0
meas ac reset_phase find rloop_deg when rloop_db=0
let reset_pm = 180 + reset_phase
echo "reset_pm_deg = $&reset_pm"
.endc
.end
