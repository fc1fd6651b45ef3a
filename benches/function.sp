DULTRA function: an echo on the selected element as READY rises, then one on the other element

.include netlist/dultra.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/stimulus.spice
.include benches/lib/harness.spice

.param t_en=100n
.param burst_ns=228.57
.param other_delay_ns=500
.csparam supply={vdd}

* logic pins through kit buffers, ELEM_A selected
.param clk_period=25n
Vclk clk_source 0 pulse(0 {vdd} 5n 0.5n 0.5n {clk_period/2 - 0.5n} {clk_period})
Ven en_source 0 pulse(0 {vdd} {t_en} 1n 1n 1 2)
Vsel sel_source 0 0
Xclk clk_source clk vdrv pin_driver
Xen en_source en vdrv pin_driver
Xsel sel_source sel vdrv pin_driver

* time since READY rose: 1 A into 1 nF, so v(since_ready) counts nanoseconds
Bclock 0 since_ready I = v(ready) > {vdd}/2 ? 1 : 0
Cclock since_ready 0 1n
Rclock since_ready 0 1e15

* eight-cycle bursts of 35 MHz echo current, the first as READY rises
Becho_a 0 elem_a I = (v(since_ready) > 0 && v(since_ready) < {burst_ns}) ? {tone_amp}*sin(2*pi*{tone_freq}*v(since_ready)*1e-9) : 0
Becho_b 0 elem_b I = (v(since_ready) > {other_delay_ns} && v(since_ready) < {other_delay_ns + burst_ns}) ? {tone_amp}*sin(2*pi*{tone_freq}*(v(since_ready) - {other_delay_ns})*1e-9) : 0

Xdut elem_a elem_b ibias clk en sel out ready vdd 0 dultra

.save v(out) v(ready) v(since_ready) i(Vdd) @becho_a[i] @becho_b[i]

* KLU takes about 30 % off each time step of the macro with its kit cells
.options klu

.control
tran 0.25n 1.5u
meas tran t_ready when v(ready)=0.9 rise=1
meas tran idd_active avg i(Vdd) from=1.2u to=1.5u
let p_mw = -idd_active*supply*1e3
echo "p_active_mw = $&p_mw"
let out = v(out)
let ready = v(ready)
let iel_a = @becho_a[i]
let iel_b = @becho_b[i]
set wr_singlescale
set wr_vecnames
wrdata function.txt out iel_a iel_b ready
.endc
.end
