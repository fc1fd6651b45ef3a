DULTRA model parameters: selector, hold capacitor and feedback network, seen from IN

.include benches/lib/cmut.spice
.include benches/lib/drivers.spice

* the READY state's levels arrive as v_in, v_vo and v_<line> for the lines vbp, vbn, vcp, vcn, vsh

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* selector driven from IN with element A held at IN's level
Xsel_in sel_in_elem_a sel_in_elem_b sel_in sel_a sel_b pre sel_in_vddg vdd 0 dultra_sel
Xsel_in_elem_b sel_in_elem_b cmut_element noisy=0
Vsel_in sel_in 0 dc {v_in} ac 1
Vsel_in_elem_a sel_in_elem_a 0 dc {v_in} ac 0

* selector driven from element A with IN held
Xsel_el sel_el_elem_a sel_el_elem_b sel_el sel_a sel_b pre sel_el_vddg vdd 0 dultra_sel
Xsel_el_elem_b sel_el_elem_b cmut_element noisy=0
Vsel_el sel_el 0 dc {v_in} ac 0
Vsel_el_elem_a sel_el_elem_a 0 dc {v_in} ac 1

* hold capacitor driven from IN
Xhold_in hold_in sel_a sel_b pre vdd 0 dultra_hold
Vhold_in hold_in 0 dc {v_in} ac 1

* Rf and Cf with both ends held at their levels
Xheld_core held_in held_fb held_vo held_vbp held_vbn held_vcp held_vcn held_vsh bias_on vdd 0 dultra_core
Xheld_oe held_vo held_out oe vdd 0 dultra_oe
Xheld_load held_out tgc_load
Vheld_in held_in 0 dc {v_in} ac 1
Vheld_fb held_fb 0 dc {v_vo}
Vheld_vbp held_vbp 0 dc {v_vbp}
Vheld_vbn held_vbn 0 dc {v_vbn}
Vheld_vcp held_vcp 0 dc {v_vcp}
Vheld_vcn held_vcn 0 dc {v_vcn}
Vheld_vsh held_vsh 0 dc {v_vsh}

.control
ac lin 1 35meg 35meg
let feedback_real = real(i(vheld_fb))
let feedback_imag = imag(i(vheld_fb))
echo "feedback_real = $&feedback_real"
echo "feedback_imag = $&feedback_imag"
let through_real = real(i(vsel_in_elem_a))
let through_imag = imag(i(vsel_in_elem_a))
let from_in_real = real(-i(vsel_in))
let from_in_imag = imag(-i(vsel_in))
let through_el_real = real(-i(vsel_el))
let through_el_imag = imag(-i(vsel_el))
let from_el_real = real(-i(vsel_el_elem_a))
let from_el_imag = imag(-i(vsel_el_elem_a))
echo "sel_through_real = $&through_real"
echo "sel_through_imag = $&through_imag"
echo "sel_from_in_real = $&from_in_real"
echo "sel_from_in_imag = $&from_in_imag"
echo "sel_through_el_real = $&through_el_real"
echo "sel_through_el_imag = $&through_el_imag"
echo "sel_from_el_real = $&from_el_real"
echo "sel_from_el_imag = $&from_el_imag"

* hold capacitor's admittance
ac dec 40 10k 2g
let hold_real = real(-i(vhold_in))
let hold_imag = imag(-i(vhold_in))
set wr_singlescale
set wr_vecnames
wrdata hold.txt hold_real hold_imag
.endc
.end
