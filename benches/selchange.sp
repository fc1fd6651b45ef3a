DULTRA element change: SEL rises while READY is high, with a 35 MHz echo tone on element B alone

.include netlist/dultra.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/stimulus.spice
.include benches/lib/harness.spice

.param t_en=100n
.param t_sel=800n

* logic pins through kit buffers; SEL rises well after the first READY
.param clk_period=25n
Vclk clk_source 0 pulse(0 {vdd} 5n 0.5n 0.5n {clk_period/2 - 0.5n} {clk_period})
Ven en_source 0 pulse(0 {vdd} {t_en} 1n 1n 1 2)
Vsel sel_source 0 pulse(0 {vdd} {t_sel} 1n 1n 1 2)
Xclk clk_source clk vdrv pin_driver
Xen en_source en vdrv pin_driver
Xsel sel_source sel vdrv pin_driver

* only the newly selected element carries the tone
Itone 0 elem_b sin(0 {tone_amp} {tone_freq})

Xdut elem_a elem_b ibias clk en sel out ready vdd 0 dultra

.save v(out) v(ready) v(sel) v(xdut.pre) v(xdut.xafe.vbp) v(xdut.xafe.vbn) v(xdut.xafe.vsh) v(xdut.xafe.in) v(xdut.vo) v(xdut.xafe.xsel.gser_a) v(xdut.xafe.xsel.gser_b)

.control
* the second release falls near 1.1 us; the run ends ten 200 ns filter constants later
tran 0.25n 3.2u

* READY must drop within the synchroniser's cycles, and the two series gates never be high together
meas tran t_sel_edge when v(sel)=0.9 rise=1
meas tran t_ready_drop when v(ready)=0.9 fall=1
let ready_drop_ns = (t_ready_drop - t_sel_edge)*1e9
echo "ready_drop_ns = $&ready_drop_ns"
let gate_a = v(xdut.xafe.xsel.gser_a)
let gate_b = v(xdut.xafe.xsel.gser_b)
let both_on = (gate_a + gate_b - abs(gate_a - gate_b))/2
meas tran both_max max both_on from=$&t_sel_edge to=3.2u
echo "both_gates_max_v = $&both_max"

* the wake-up post script times its figures from the column en, here the SEL edge
let out = v(out)
let ready = v(ready)
let en = v(sel)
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
