DULTRA model parameters: the core amplifier in open loop, its noise and its current against IN

.include benches/lib/cmut.spice
.include benches/lib/drivers.spice

* the READY state's levels arrive as v_in, v_vo and v_<line> for the lines vbp, vbn, vcp, vcn, vsh

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* open loop: IN driven at its level, Rf returned to VO as in the loop
Xopen_core open_in open_vo open_vo open_vbp open_vbn open_vcp open_vcn open_vsh bias_on vdd 0 dultra_core
Xopen_oe open_vo open_out oe vdd 0 dultra_oe
Xopen_load open_out tgc_load
Vopen_in open_in open_in_0 dc 0 ac 1
Vopen_in_0 open_in_0 0 dc {v_in}
Vopen_vbp open_vbp 0 dc {v_vbp}
Vopen_vbn open_vbn 0 dc {v_vbn}
Vopen_vcp open_vcp 0 dc {v_vcp}
Vopen_vcn open_vcn 0 dc {v_vcn}
Vopen_vsh open_vsh 0 dc {v_vsh}

* input current noise with IN and Rf's far end held, so the amplifier's output noise stays out of it,
* and with the hold capacitor on IN
Xheld_core held_in held_fb held_vo held_vbp held_vbn held_vcp held_vcn held_vsh bias_on vdd 0 dultra_core
Xheld_oe held_vo held_out oe vdd 0 dultra_oe
Xheld_load held_out tgc_load
Vheld_in held_in held_in_0 dc 0 ac 1
Vheld_in_0 held_in_0 0 dc {v_in}
Vheld_fb held_fb 0 dc {v_vo}
Vheld_vbp held_vbp 0 dc {v_vbp}
Vheld_vbn held_vbn 0 dc {v_vbn}
Vheld_vcp held_vcp 0 dc {v_vcp}
Vheld_vcn held_vcn 0 dc {v_vcn}
Vheld_vsh held_vsh 0 dc {v_vsh}
Hheld_in held_in_current 0 Vheld_in 1
Xheld_hold held_in sel_a sel_b pre vdd 0 dultra_hold

* M1's current against IN, for the stage's distortion
* The open loop's DC gain is in the hundreds, so VO would rail within a millivolt of IN. VBP
* follows VO a hundred times over instead, which holds D1 while the load takes up M1's current,
* and the supply of this core alone carries M1's change of current.
Xswept_core swept_in swept_vo swept_vo swept_vbp swept_vbn swept_vcp swept_vcn swept_vsh bias_on swept_vdd 0 dultra_core
Xswept_oe swept_vo swept_out oe vdd 0 dultra_oe
Xswept_load swept_out tgc_load
Vswept_vdd swept_vdd 0 {vdd}
Vswept_in swept_in swept_in_0 dc 0
Vswept_in_0 swept_in_0 0 dc {v_in}
Eswept_vbp swept_vbp swept_vbp_0 swept_vo swept_vo_0 100
Vswept_vbp_0 swept_vbp_0 0 dc {v_vbp}
Vswept_vo_0 swept_vo_0 0 dc {v_vo}
Vswept_vbn swept_vbn 0 dc {v_vbn}
Vswept_vcp swept_vcp 0 dc {v_vcp}
Vswept_vcn swept_vcn 0 dc {v_vcn}
Vswept_vsh swept_vsh 0 dc {v_vsh}

.control
set wr_singlescale
set wr_vecnames

* noise densities over the band: amplifier voltage noise and input current noise
noise v(open_vo) vopen_in lin 36 17.5meg 52.5meg
setplot previous
let amplifier_v = inoise_spectrum
wrdata noise_amplifier.txt amplifier_v
noise v(held_in_current) vheld_in lin 36 17.5meg 52.5meg
setplot previous
let input_i = onoise_spectrum
wrdata noise_input.txt input_i

* M1's current and VO against IN's offset
dc vswept_in -60m 60m 1m
let current = -i(vswept_vdd)
let vo = v(swept_vo)
wrdata transfer.txt current vo
.endc
.end
