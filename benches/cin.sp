DULTRA input admittance: element A's pin driven by an AC current, element removed, the rest as when READY

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vdrv vdrv 0 {vdd}

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* element A left off, so the probe sees the macro's pin alone
* A current probe leaves the pin's DC level to the loop, which a voltage probe would force.
Iprobe 0 elem_a dc 0 ac 1
Xelem_b elem_b cmut_element
Xibias ibias vdd vref ibias_source
Xload out tgc_load

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

.control
* equivalent parallel C and R, and the series inductance
ac dec 200 1meg 200meg
let y = 1/v(elem_a)
let cp_pf = imag(y)/(2*pi*real(frequency))*1e12
let rp_ohm = 1/real(y)
let zin_ohm = abs(v(elem_a))
let ls_nh = imag(v(elem_a))/(2*pi*real(frequency))*1e9

meas ac cp_17 find cp_pf at=17.5meg
meas ac cp_35 find cp_pf at=35meg
meas ac cp_52 find cp_pf at=52.5meg
meas ac rp_17 find rp_ohm at=17.5meg
meas ac rp_35 find rp_ohm at=35meg
meas ac rp_52 find rp_ohm at=52.5meg
meas ac zin_35 find zin_ohm at=35meg
meas ac ls_35 find ls_nh at=35meg

echo "cp_17p5_pf = $&cp_17"
echo "cp_35_pf = $&cp_35"
echo "cp_52p5_pf = $&cp_52"
echo "rp_17p5_ohm = $&rp_17"
echo "rp_35_ohm = $&rp_35"
echo "rp_52p5_ohm = $&rp_52"
echo "zin_35_ohm = $&zin_35"
echo "ls_35_nh = $&ls_35"

set wr_singlescale
set wr_vecnames
wrdata cin.txt cp_pf rp_ohm
.endc
.end
