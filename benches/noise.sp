DULTRA input-referred noise: .noise from the echo source at element A, macro static as when READY

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/harness.spice

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* noiseless motional resistors, so the figure is the macro's own
.param element_noise=0

* echo current into element A
Iecho 0 elem_a dc 0 ac 1

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

.control
noise v(out) iecho lin 701 17.5meg 52.5meg 1

* band integral of the input spectrum
setplot noise1
let density2 = inoise_spectrum^2
let points = length(density2)
let df = frequency[1] - frequency[0]
let total = sqrt(df*(mean(density2)*points - (density2[0] + density2[points-1])/2))

* 35 MHz is point 350 of the sweep
let density_35_pa = inoise_spectrum[350]*1e12
let in_rms_ua = total*1e6
echo "in_rms_ua = $&in_rms_ua"
echo "in_density_35_pa = $&density_35_pa"
wrdata noise.txt inoise_spectrum
.endc
.end
