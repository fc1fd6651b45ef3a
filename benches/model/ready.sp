DULTRA model parameters: front end static as when READY, operating point and transimpedance

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/harness.spice

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* echo current into element A
Iecho 0 elem_a dc 0 ac 1

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

.control
op

* node levels, device parameters and capacitances, one print line each
* probes

* transimpedance, as in the ac testbench
ac dec 200 1meg 2g
let zt = db(v(out))
meas ac zt35 find zt at=35meg
echo "zt35_dbohm = $&zt35"
let zt_real = real(v(out))
let zt_imag = imag(v(out))
set wr_singlescale
set wr_vecnames
wrdata ready_ac.txt zt_real zt_imag
.endc
.end
