* bench sources: supply with an optional tone, clock, references, hub ADC timing
.subckt fixture vdd clk vrefh vrefl vcm track trackb params: tone=0 ftone=20k tdelay=0 duty=0.5

* supply, 1 ohm
vsup sup 0 sin({vdd} {tone} {ftone} {tdelay})
rsup sup vdd 1

* 2 MHz clock, 50 ohm, 2 ns edges
vclk clk0 0 pulse(0 {vdd} 100n 2n 2n {duty*500n-2n} 500n)
rclk clk0 clk 50

xsources vrefh vrefl vcm track trackb bench_references
.ends

* the same sources with clk as the hub drives it, from its clock buffer (two clkinv_4 of the kit's
* hd library) on the toned vdd, and vdd straight from its source
.subckt hub_fixture vdd clk vrefh vrefl vcm track trackb params: tone=0 ftone=20k tdelay=0 duty=0.5
vsup vdd 0 sin({vdd} {tone} {ftone} {tdelay})

* 2 MHz, 50 ohm, 1 ns edges into the buffer
vclk clk0 0 pulse(0 {vdd} 100n 1n 1n {duty*500n-1n} 500n)
rclk clk0 clk1 50
xbuffer1 clk1 0 0 vdd vdd clk2 sky130_fd_sc_hd__clkinv_4
xbuffer2 clk2 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4

xsources vrefh vrefl vcm track trackb bench_references
.ends

.subckt bench_references vrefh vrefl vcm track trackb
* references, 100 ohm, no decoupling
vrh rh 0 {vrefh}
rrh rh vrefh 100
vrl rl 0 {vrefl}
rrl rl vrefl 100
vcm0 cm 0 {vcm}
rcm cm vcm 100

* hub ADC tracks 2 us of every 10 us
vtrack tr 0 pulse(0 {vdd} 8u 2n 2n 2u 10u)
rtrack tr track 50
vtrackb trb 0 pulse({vdd} 0 8u 2n 2n 2u 10u)
rtrackb trb trackb 50
.ends
