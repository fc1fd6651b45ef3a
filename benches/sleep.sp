DULTRA asleep: EN low with the clock running

.include netlist/dultra.spice
.include benches/lib/drivers.spice
.include benches/lib/cmut.spice
.include benches/lib/harness.spice

* the second sequencer has its own supply to show the logic's share
Vdd_logic vdd_logic 0 {vdd}

* EN held low, clock and SEL toggling
.param clk_period=25n
Vclk clk_source 0 pulse(0 {vdd} 5n 0.5n 0.5n {clk_period/2 - 0.5n} {clk_period})
Ven en_source 0 0
Vsel sel_source 0 pulse(0 {vdd} 300n 1n 1n 200n 400n)
Xclk clk_source clk vdrv pin_driver
Xen en_source en vdrv pin_driver
Xsel sel_source sel vdrv pin_driver

Xdut elem_a elem_b ibias clk en sel out ready vdd 0 dultra

* the same sequencer alone, inputs shared, outputs loaded as in the macro
Xlogic clk en sel logic_ok logic_ok logic_bias_on logic_pre logic_sel_a logic_sel_b logic_oe logic_ready vdd_logic 0 dultra_seq
Clogic_ok logic_ok 0 20f
Rlogic_ok logic_ok 0 100k

* Two sequencers of kit cells in transistors make most of this deck's devices. KLU takes about
* a third off each time step.
.options klu

.control
tran 0.25n 0.6u
meas tran idd avg i(Vdd) from=0.3u to=0.6u
meas tran idd_logic avg i(Vdd_logic) from=0.3u to=0.6u
let idd_sleep = -idd*1e6
let idd_logic_share = -idd_logic*1e6
let idd_analog_share = idd_sleep - idd_logic_share
echo "idd_sleep_ua = $&idd_sleep"
echo "idd_logic_ua = $&idd_logic_share"
echo "idd_analog_ua = $&idd_analog_share"
.endc
.end
