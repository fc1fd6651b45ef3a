DULTRA wake-up: EN rises with a 35 MHz echo tone on the selected element

.include netlist/dultra.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/stimulus.spice
.include benches/lib/harness.spice

.param t_en=100n

* logic pins through kit buffers
.param clk_period=25n
Vclk clk_source 0 pulse(0 {vdd} 5n 0.5n 0.5n {clk_period/2 - 0.5n} {clk_period})
Ven en_source 0 pulse(0 {vdd} {t_en} 1n 1n 1 2)
Vsel sel_source 0 0
Xclk clk_source clk vdrv pin_driver
Xen en_source en vdrv pin_driver
Xsel sel_source sel vdrv pin_driver

* echo tone on the selected element
Itone 0 elem_a sin(0 {tone_amp} {tone_freq})

Xdut elem_a elem_b ibias clk en sel out ready vdd 0 dultra

.save v(out) v(ready) v(en) v(xdut.pre) v(xdut.xafe.vbp) v(xdut.xafe.vbn) v(xdut.xafe.vsh) v(xdut.xafe.in) v(xdut.vo)

* KLU takes about 30 % off each time step of the macro with its kit cells
.options klu

.control
* Release falls near 0.33 us, and the slowest line settles with 200 ns. At 1.4 us the values read
* from the last 200 ns are within 0.1 mV of those of a 2.6 us run. Steps of up to 0.5 ns move
* the times by 0.1 ns and the errors at release by under 1 % against 0.25 ns.
tran 0.5n 1.4u
let out = v(out)
let ready = v(ready)
let en = v(en)
let pre = v(xdut.pre)
let vbp = v(xdut.xafe.vbp)
let vbn = v(xdut.xafe.vbn)
let vsh = v(xdut.xafe.vsh)
let in = v(xdut.xafe.in)
let vo = v(xdut.vo)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt out ready en pre vbp vbn vsh in vo
.endc
.end
