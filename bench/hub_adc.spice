* Hub ADC input, one track switch and 2 pF a side

.subckt hub_adc inp inn track trackb vss vdd

xn_p inp track sample_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_p inp trackb sample_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
csample_p sample_p vss 2p

xn_n inn track sample_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_n inn trackb sample_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
csample_n sample_n vss 2p

.ends hub_adc
