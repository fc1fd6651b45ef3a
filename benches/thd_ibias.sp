DULTRA distortion at the ends of the bias current's range: 0.4 Vpp at OUT and 35 MHz with IBIAS at 40 and 60 uA

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/stimulus.spice

.csparam tone_freq={tone_freq}

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vdrv vdrv 0 {vdd}

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* elements, echo tone, bias source and load
Xelem_a elem_a cmut_element
Xelem_b elem_b cmut_element
Iecho 0 elem_a dc 0 ac 1 sin(0 {tone_amp} {tone_freq})
Xibias ibias vdd vref ibias_source
Xload out tgc_load

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

.save v(out)

.control
* a variable name runs on through a dot, so the suffix is joined on as a variable of its own
set suffix = ".txt"

foreach current 40u 60u
  alter @i.xibias.iref[dc] = $current
  alter @iecho[sin] = [ 0 0 $&tone_freq ]

  * tone scaled from the small-signal gain at 35 MHz, so OUT swings 0.4 Vpp
  ac lin 1 $&tone_freq $&tone_freq
  let tone = 0.2/abs(v(out))
  alter @iecho[sin] = [ 0 $&tone $&tone_freq ]

  * as the thd bench: 20 periods to settle, then 8 whole periods at 512 points a period
  tran 55.80357142857p 800n 571.4285714286n 55.80357142857p
  linearize v(out)
  let out = v(out)
  set wr_singlescale
  set wr_vecnames
  set file = "thd_$current"
  wrdata $file$suffix out
end
.endc
.end
