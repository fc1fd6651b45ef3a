DULTRA input-referred noise: .noise from the echo source at element A, macro static as when READY

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vdrv vdrv 0 {vdd}

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* noiseless motional resistors, so the figure is the macro's own
Xelem_a elem_a cmut_element noisy=0
Xelem_b elem_b cmut_element noisy=0
Iecho 0 elem_a dc 0 ac 1
Xibias ibias vdd vref ibias_source
Xload out tgc_load

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok vdd 0 dultra_afe

.control
* the sweep spans exactly the band, so noise2 holds the band integrals, device by device
noise v(out) iecho lin 701 17.5meg 52.5meg 1

* The total is integrated here from the spectrum: the kit's p-well diode has a near-zero series
* resistance, and ngspice's own integral of that generator comes out NaN, which voids inoise_total.
setplot noise1
let density2 = inoise_spectrum^2
let points = length(density2)
let df = frequency[1] - frequency[0]
let total = sqrt(df*(mean(density2)*points - (density2[0] + density2[points-1])/2))
setplot noise2
let total = noise1.total
let m1 = inoise_total.m.xafe.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt
let load = inoise_total.m.xafe.xcore.xm2.msky130_fd_pr__pfet_01v8
let follower = inoise_total.m.xafe.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt
let sink = inoise_total.m.xafe.xcore.xm4.msky130_fd_pr__nfet_01v8
let shift = inoise_total.m.xafe.xcore.xm5.msky130_fd_pr__pfet_01v8
let rf = sqrt(inoise_total_r.xafe.xcore.xrf.rbody^2 + inoise_total_r.xafe.xcore.xrf.rhead^2)
let switch = inoise_total.m.xafe.xsel.xser_a.msky130_fd_pr__nfet_01v8
let listed = m1^2 + load^2 + follower^2 + sink^2 + shift^2 + rf^2 + switch^2

* what is left is mostly the filtered bias lines
let rest = sqrt(total^2 - listed)

let in_rms_ua = total*1e6
let in_m1_ua = m1*1e6
let in_load_ua = load*1e6
let in_follower_ua = follower*1e6
let in_sink_ua = sink*1e6
let in_shift_ua = shift*1e6
let in_rf_ua = rf*1e6
let in_switch_ua = switch*1e6
let in_rest_ua = rest*1e6
echo "in_rms_ua = $&in_rms_ua"
echo "in_m1_ua = $&in_m1_ua"
echo "in_load_ua = $&in_load_ua"
echo "in_follower_ua = $&in_follower_ua"
echo "in_sink_ua = $&in_sink_ua"
echo "in_shift_ua = $&in_shift_ua"
echo "in_rf_ua = $&in_rf_ua"
echo "in_switch_ua = $&in_switch_ua"
echo "in_rest_ua = $&in_rest_ua"
.endc
.end
