DULTRA selector: series switch resistance at the input's own level

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/harness.spice

* 0 tests element A, 1 tests element B
.param test_b=0
* small enough that the shift of VO by i_test*Rf leaves the loop's operating point alone
.param i_test=50u
.csparam i_test={i_test}

* controls as when READY with the element under test selected, each from a kit buffer
Vhigh ctl_high 0 {vdd}
Vlow ctl_low 0 0
Vsel_a sel_a_source 0 {vdd*(1 - test_b)}
Vsel_b sel_b_source 0 {vdd*test_b}
Xen ctl_high en vdrv pin_driver
Xbias_on ctl_high bias_on vdrv pin_driver
Xoe ctl_high oe vdrv pin_driver
Xpre ctl_low pre vdrv pin_driver
Xsel_a sel_a_source sel_a vdrv pin_driver
Xsel_b sel_b_source sel_b vdrv pin_driver

* The loop holds IN at VGS of the input transistor, as in operation. The test current enters
* the element under test and returns through its series switch into IN.
Itest_a 0 elem_a {i_test*(1 - test_b)}
Itest_b 0 elem_b {i_test*test_b}

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

.control
op
let ron_a = (v(elem_a) - v(xafe.in))/i_test
let in_a = v(xafe.in)
* vectors stay in the first plot, so carry the values across as variables
set ron_a_value = $&ron_a
set in_a_value = $&in_a

alterparam test_b=1
reset
op
let ron_b = (v(elem_b) - v(xafe.in))/i_test
let ron_a = $ron_a_value
let in_level = $in_a_value

let ron = ron_a
if ron_b > ron_a
  let ron = ron_b
end
echo "in_level_v = $&in_level"
echo "ron_a_ohm = $&ron_a"
echo "ron_b_ohm = $&ron_b"
echo "ron_ohm = $&ron"
.endc
.end
