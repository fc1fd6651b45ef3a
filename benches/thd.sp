DULTRA distortion: 35 MHz echo tone scaled for 0.4 Vpp at OUT, macro static as when READY

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/stimulus.spice
.include benches/lib/harness.spice

.csparam tone_freq={tone_freq}

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* echo tone into element A
Iecho 0 elem_a dc 0 ac 1 sin(0 {tone_amp} {tone_freq})

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

* the core is extracted, so its headroom is read from labelled nets rather than devices
.save v(out) v(vo) v(xafe.xcore.d1) v(xafe.xcore.p1)

* KLU takes about a fifth off each time step
.options klu

.control
* scale the tone from the small-signal gain at 35 MHz, so OUT swings 0.4 Vpp
ac lin 1 $&tone_freq $&tone_freq
let tone = 0.2/abs(v(out))
let tone_ua = tone*1e6
echo "tone_ua = $&tone_ua"
alter @iecho[sin] = [ 0 $&tone $&tone_freq ]

* 10 periods to settle, then 8 whole periods kept at 256 points a period
* The times are typed out for the 35 MHz tone and must follow tone_freq. A value passed
* through $& keeps only six digits, too few for the step. Against 20 periods at 512 points
* THD moves by less than 0.05 dB.
tran 111.6071428571p 514.2857142857n 285.7142857143n 111.6071428571p
let cascode_vsd = v(xafe.xcore.p1) - v(xafe.xcore.d1)
let cascode_vsd_min_v = vecmin(cascode_vsd)
let sink_vds_min_v = vecmin(v(vo))
echo "cascode_vsd_min_v = $&cascode_vsd_min_v"
echo "sink_vds_min_v = $&sink_vds_min_v"

* uniform grid for the FFT in the post script
linearize v(out)
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata thd.txt out
.endc
.end
