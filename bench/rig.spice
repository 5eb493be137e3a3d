* channel under test with its bench sources, sensor and hub ADC
* The including deck sets tone, ftone and tdelay, and drives accel (dC in pF).
.include ../netlist/mekchop.spice
.include fixture.spice
.include sensor.spice
.include hub_adc.spice

xfix vdd clk vrefh vrefl vcm track trackb fixture tone={tone} ftone={ftone} tdelay={tdelay}
xdut vdd 0 clk vrefh vrefl vcm mass elp eln outp outn mekchop
xsens mass elp eln accel sensor
xadc outp outn track trackb 0 vdd hub_adc

* The filter starts at vcm, since its power-up state is no row.
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.v1)={vcm} v(xdut.v2)={vcm}
