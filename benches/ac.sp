DULTRA transimpedance: AC current into element A with the front end static as when READY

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
ac dec 200 1meg 2g
let zt = db(v(out))
meas ac zt35 find zt at=35meg

* the -3 dB point is taken against the in-band peak, which lies at or above the 35 MHz value
meas ac zt_peak max zt from=17.5meg to=52.5meg
let zt_edge = zt_peak - 3
meas ac f3db when zt=zt_edge fall=last
let f3db_mhz = f3db/1e6
echo "zt35_dbohm = $&zt35"
echo "zt_peak_dbohm = $&zt_peak"
echo "f3db_mhz = $&f3db_mhz"
wrdata zt.txt zt
.endc
.end
