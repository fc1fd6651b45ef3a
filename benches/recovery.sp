DULTRA overload recovery: a 35 MHz burst ten times the 0.4 Vpp echo, over the echo tone, front end static as when READY

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/stimulus.spice
.include benches/lib/harness.spice

.csparam tone_freq={tone_freq}

* Recovery is the time from the burst's end to the end of the first one-period window of OUT
* after which every window holds the tone's amplitude within 1 dB and OUT's mean within 20 mV
* of their values before the burst. benches/post/recovery.py reads it from recovery.txt.

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* echo tone throughout
Itone 0 elem_a dc 0 ac 1 sin(0 {tone_amp} {tone_freq})

* The burst is a tone switched on at 400 ns and cancelled by an equal one eight periods later,
* so it ends on a zero crossing with no step. Vsense only reads its current for the post script.
Iburst_on 0 burst dc 0 sin(0 0 {tone_freq} 400n)
Iburst_off burst 0 dc 0 sin(0 0 {tone_freq} 628.5714285714n)
Vsense burst elem_a 0

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

.save v(out) i(vsense)

.control
* scale as the thd bench does: the tone gives 0.4 Vpp at OUT, the burst ten times its current
ac lin 1 $&tone_freq $&tone_freq
let tone = 0.2/abs(v(out))
let burst = 10*tone
let tone_ua = tone*1e6
let burst_ua = burst*1e6
echo "tone_ua = $&tone_ua"
echo "burst_ua = $&burst_ua"
alter @itone[sin] = [ 0 $&tone $&tone_freq ]
alter @iburst_on[sin] = [ 0 $&burst $&tone_freq 400e-9 ]
alter @iburst_off[sin] = [ 0 $&burst $&tone_freq 628.5714285714e-9 ]

* 2 us after the burst, for the 200 ns bias filters
tran 0.1n 2.6u
let out = v(out)
let burst = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata recovery.txt out burst
.endc
.end
