* channel under test with its bench sources, sensor and hub ADC
* The including deck sets tone, ftone, tdelay and start_out, drives accel (dC in pF) and places its
* sources: fixture, or hub_fixture for the hub's clock buffer (fixture.spice).
* The clock's duty and the sensor's rest capacitance can be set with --at (duty=0.45, rest=5.5e-12).
.param duty=0.5 rest=5p
.include ../netlist/mekchop.spice
.include fixture.spice
.include sensor.spice
.include hub_adc.spice

xdut vdd 0 clk vrefh vrefl vcm mass elp eln outp outn mekchop
xsens mass elp eln accel sensor rest={rest}
xadc outp outn track trackb 0 vdd hub_adc

* The filter starts near the first level that the deck expects (start_out, differential), since
* its power-up state is no row and it settles through about 1.4 Mohm.
.ic v(outp)={vcm+start_out/2} v(outn)={vcm-start_out/2} v(xdut.v1)={vcm+start_out/2} v(xdut.v2)={vcm-start_out/2}
