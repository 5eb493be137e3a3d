Mekchop OTA output stack at full scale: margins out of triode and the differential loop gain
.param dm_ac=1 cm_ac=0 icm_ac=0 reset=0
.include amplifier.spice

.control
save all @m.xota.xm3.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]

* "plus" puts op at vcm + 0.41 V and on at vcm - 0.41 V, "minus" the reverse. The output offset
* vshift and the CM reference offset vcmshift are corrected in three passes, because switch
* leakage through the DC paths moves op by tens of mV at 85 C.
foreach swing 0.41 -0.41
  if $swing gt 0
    set case = plus
  else
    set case = minus
  end
  set xval = $swing
  set yval = 0
  repeat 4
    alter vshift dc = $xval
    alter vcmshift dc = $yval

    * a point that fell back on a dead bias is retried 1 uV away
    set tries = 0
    repeat 5
      let nudge = $xval + $tries*1e-6
      alter vshift dc = $&nudge
      op
      if (abs(v(op) - v(vcm) - $swing) lt 0.05) and (abs((v(op) + v(on))/2 - v(vcm)) lt 0.1) and (abs(v(icm) - v(vcm)) lt 0.2) and (v(vdd) - v(vbp) gt 0.3)
        break
      end
      let next = $tries + 1
      set tries = "$&next"
    end

    let nextx = $xval + $swing - (v(op) - v(vcm))
    set xval = "$&nextx"
    let nexty = $yval + (v(op) + v(on))/2 - v(vcm)
    set yval = "$&nexty"
  end
  echo "{$case}_retries = $tries"
  let op_mv = (v(op) - v(vcm))*1000
  let on_mv = (v(on) - v(vcm))*1000
  echo "{$case}_op_mv = $&op_mv"
  echo "{$case}_on_mv = $&on_mv"

  * vds - vdsat of each output device, in mV
  let m = (v(vdd) - v(xota.foldp) - abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  echo "{$case}_source_op_mv = $&m"
  let m = (v(xota.foldp) - v(op) - abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  echo "{$case}_pcascode_op_mv = $&m"
  let m = (v(op) - v(xota.sinkp) - abs(@m.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  echo "{$case}_ncascode_op_mv = $&m"
  let m = (v(xota.sinkp) - abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  echo "{$case}_sink_op_mv = $&m"
  let m = (v(vdd) - v(xota.foldn) - abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  echo "{$case}_source_on_mv = $&m"
  let m = (v(xota.foldn) - v(on) - abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  echo "{$case}_pcascode_on_mv = $&m"
  let m = (v(on) - v(xota.sinkn) - abs(@m.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  echo "{$case}_ncascode_on_mv = $&m"
  let m = (v(xota.sinkn) - abs(@m.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  echo "{$case}_sink_on_mv = $&m"

  * PMOS saturation voltages, the same on both sides
  let m = abs(@m.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat])*1000
  echo "{$case}_source_vdsat_mv = $&m"
  let m = max(abs(@m.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]), abs(@m.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  echo "{$case}_pcascode_vdsat_mv = $&m"

  * differential loop gain at this swing, read where the loop bench reads it
  ac dec 10 1k 100k
  let dm = (v(elp) - v(eln))/(v(inn_gate) - v(elp))
  meas ac {$case}_loop_db find vdb(dm) at=1e4
end
.endc
.end
