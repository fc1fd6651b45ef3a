DULTRA start-up: VDD ramps with EN already high and a 35 MHz echo tone on the selected element

.include netlist/dultra.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/stimulus.spice
.include benches/lib/harness.spice

.param t_ramp=1u
* Release falls near 1.6 us at ss_hot, and the slowest line settles with 200 ns. With seven
* pre-charge cycles a run ending 1.8 us after the ramp still drifted 2.01 mV over its last 200 ns
* at ss_hot, against the 2 mV that the post script takes as flat, so the run ends 2 us after it.
.csparam t_stop={t_ramp + 2u}

.csparam t_ramp={t_ramp}
.csparam vdd_final={vdd}

* logic pins through kit buffers; EN follows the supply
.param clk_period=25n
Vclk clk_source 0 pulse(0 {vdd} 5n 0.5n 0.5n {clk_period/2 - 0.5n} {clk_period})
Xclk clk_source clk vdrv pin_driver
Xen vdrv en vdrv pin_driver
Vsel sel_source 0 0
Xsel sel_source sel vdrv pin_driver

Itone 0 elem_a sin(0 {tone_amp} {tone_freq})

Xdut elem_a elem_b ibias clk en sel out ready vdd 0 dultra

.save v(out) v(ready) v(en) v(vdd) v(xdut.pre) v(xdut.bias_ok) v(xdut.xafe.vbp) v(xdut.xafe.vbn) v(xdut.xafe.vsh) v(xdut.xafe.in) v(xdut.vo)

* KLU takes about 30 % off each time step of the macro with its kit cells
.options klu

.control
* the one supply ramps, so the bias source and the drivers ramp with it and EN is high from the start
alter Vdd dc = 0
alter @vdd[pwl] = [ 0 0 $&t_ramp $&vdd_final ]

* steps of up to 0.25 ns move the times by under 0.5 ns against 0.1 ns
tran 0.25n $&t_stop
meas tran vdd_at_ok find v(vdd) when v(xdut.bias_ok)=0.9 rise=last
meas tran vdd_at_ready find v(vdd) when v(ready)=0.9 rise=1
echo "vdd_at_bias_ok_v = $&vdd_at_ok"
echo "vdd_at_ready_v = $&vdd_at_ready"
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
wrdata startup.txt out ready en pre vbp vbn vsh in vo
.endc
.end
