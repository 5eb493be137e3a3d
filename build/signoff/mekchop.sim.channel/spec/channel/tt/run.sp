* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
.param vrefh=1.15
.param vrefl=0.65
.param vcm=0.9
.include cells.spice
.param start_out=0 tone=0 ftone=20k tdelay=0
.subckt mekchop vdd vss clk vrefh vrefl vcm mass elp eln outp outn
xbias vdd vss vbn vbp vcn vcp bias
xpg vdd vss clk vrefh vrefl mass rst rstb exc excb sh shb sl slb ph1 ph1b ph2 ph2b phasegen
xca vdd vss elp eln op on vcm vrefh vrefl rst rstb exc excb ph1 ph1b ph2 ph2b vbn vbp vcn vcp chargeamp
xdm vdd vss op on v1 v2 sh shb sl slb demod
xlpf v1 v2 outp outn vss lpf
cw1 rst vss 20f
cw2 rstb vss 20f
cw3 exc vss 20f
cw4 excb vss 20f
cw5 sh vss 20f
cw6 shb vss 20f
cw7 sl vss 20f
cw8 slb vss 20f
cw9 ph1 vss 20f
cw10 ph1b vss 20f
cw11 ph2 vss 20f
cw12 ph2b vss 20f
cw13 op vss 15f
cw14 on vss 15f
cw15 v1 vss 10f
cw16 v2 vss 10f
.ends
.subckt fixture vdd clk vrefh vrefl vcm track trackb params: tone=0 ftone=20k tdelay=0 duty=0.5
vsup sup 0 sin({vdd} {tone} {ftone} {tdelay})
rsup sup vdd 1
vclk clk0 0 pulse(0 {vdd} 100n 2n 2n {duty*500n-2n} 500n)
rclk clk0 clk 50
vrh rh 0 {vrefh}
rrh rh vrefh 100
vrl rl 0 {vrefl}
rrl rl vrefl 100
vcm0 cm 0 {vcm}
rcm cm vcm 100
vtrack tr 0 pulse(0 {vdd} 8u 2n 2n 2u 10u)
rtrack tr track 50
vtrackb trb 0 pulse({vdd} 0 8u 2n 2n 2u 10u)
rtrackb trb trackb 50
.ends
.subckt sensor mass elp eln accel
cpadm mass 0 1p
rbondm mass pm 5
cboardm pm 0 0.5p
cpadp elp 0 1p
rbondp elp pp 5
cboardp pp 0 0.5p
cpadn eln 0 1p
rbondn eln pn 5
cboardn pn 0 0.5p
c1 pm pp 5p
c2 pm pn 5p
cd1 kp pp 360f
bd1 kp 0 v = v(pp) + v(accel)/0.36*(v(pm)-v(pp))
cd2 kn pn 360f
bd2 kn 0 v = v(pn) - v(accel)/0.36*(v(pm)-v(pn))
.ends
.subckt hub_adc inp inn track trackb vss vdd
xn_p inp track sample_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_p inp trackb sample_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
csample_p sample_p vss 2p
xn_n inn track sample_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_n inn trackb sample_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
csample_n sample_n vss 2p
.ends hub_adc
xfix vdd clk vrefh vrefl vcm track trackb fixture tone={tone} ftone={ftone} tdelay={tdelay}
xdut vdd 0 clk vrefh vrefl vcm mass elp eln outp outn mekchop
xsens mass elp eln accel sensor
xadc outp outn track trackb 0 vdd hub_adc
.ic v(outp)={vcm+start_out/2} v(outn)={vcm-start_out/2} v(xdut.v1)={vcm+start_out/2} v(xdut.v2)={vcm-start_out/2}
.option method=trap
vaccel accel 0 pwl(0 0 70u 0 70.2u 0.1)
.save v(outp) v(outn) v(xfix.sup) v(xfix.rh) v(xfix.rl) v(xfix.cm) i(v.xfix.vsup) i(v.xfix.vrh) i(v.xfix.vrl) i(v.xfix.vcm0)
.tran 25n 130u
.control
run
let vdiff = v(outp) - v(outn)
meas tran zero avg vdiff from=50u to=70u
meas tran full avg vdiff from=110u to=130u
let sens = (full - zero)*1000
echo "sens_mv = $&sens"
wrdata channel.txt vdiff
let psup = v(xfix.sup)*i(v.xfix.vsup)
let prefs = v(xfix.rh)*i(v.xfix.vrh) + v(xfix.rl)*i(v.xfix.vrl) + v(xfix.cm)*i(v.xfix.vcm0)
meas tran supply avg psup from=50u to=70u
meas tran refs avg prefs from=50u to=70u
let power = -(supply + refs)*1000
echo "power_mw = $&power"
.endc
.param vdd=1.8
.param vrefh=1.15
.param vrefl=0.65
.param vcm=0.9
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
