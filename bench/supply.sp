Mekchop channel at dC = 0: offset and a 20 mV, 20 kHz supply tone
* The tone runs from power-up. The output settles to its offset through the filter (tau about
* 8.6 us), so both figures are taken over the same five tone periods from 40 us: the offset as
* their mean, where the tone averages out, and the line through a Hann window, which keeps
* the rest of the start-up out of it.
.param start_out=0 tone=20m ftone=20k tdelay=0
.include rig.spice
xfix vdd clk vrefh vrefl vcm track trackb hub_fixture tone={tone} ftone={ftone} tdelay={tdelay} duty={duty}

* A line of tens of uV is at the integrator's mercy: gear at reltol = 1e-4 read one mismatch sample
* 7.6 dB low. Trapezoidal integration with the truncation-error bound tightened (trtol = 0.5) reads
* the line within 1 dB of the mean of trapezoidal at 1e-6 and gear at 1e-7 at every corner and on
* the worst sample (doc/notes/simulation-rate.md).
.option method=trap reltol=1e-4 trtol=0.5

.include divider_start.spice

vaccel accel 0 0

* A chip powers up in any of the four divide-by-four states. At the low supply, where the line
* has the least margin, the nominal run starts from each of them and every line is judged. Other
* runs, mismatch samples included, start in the first state of the list, unless all_states = 1.
.param all_states=0
.csparam mismatch_on={MC_MM_SWITCH}
.csparam supply_v={vdd}
.csparam every_state={all_states}

.save v(outp) v(outn)
.tran 50n 290u

.control
compose q1_list values 1 1 0 0
compose q2_list values 0 1 0 1
let states = 1
if every_state > 0 or (mismatch_on = 0 and supply_v < 1.7)
  let states = 4
end

let k = 0
while k < states
  let q1 = q1_list[k]
  let q2 = q2_list[k]
  alterparam start_q1 = $&q1
  alterparam start_q2 = $&q2
  reset
  run
  let vdiff = v(outp) - v(outn)
  if k = 0
    meas tran offset avg vdiff from=40u to=290u
    let offset_mv = offset*1000
    echo "offset_mv = $&offset_mv"
  end
  set state = "$&q1$&q2"
  echo "start state q1 q2 = $state"
  wrdata tone_{$state}.txt vdiff
  let k = k + 1
end
.endc
.end
