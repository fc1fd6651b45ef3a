DULTRA model parameters: the follower and sink's current into VO, and D1, over a wide DC swing

.include benches/lib/cmut.spice
.include benches/lib/drivers.spice

* the READY state's levels arrive as v_in, v_vo and v_<line> for the lines vbp, vbn, vcp, vcn, vsh

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* The open loop's DC gain is in the hundreds, so IN follows VO's error from its target instead,
* which holds VO at each target while a test current is drawn from it. Rf's current is read at FB,
* so the follower and sink's net current into the rest of the loop is known at every point.
Xlarge_core large_in large_fb large_vo large_vbp large_vbn large_vcp large_vcn large_vsh bias_on vdd 0 dultra_core
Vlarge_fb large_vo large_fb dc 0
Vlarge_test large_vo large_test dc 0
Ilarge_test large_test 0 dc 0
Elarge_in large_in large_in_0 large_vo large_target 1
Vlarge_in_0 large_in_0 0 dc {v_in}
Vlarge_offset large_target large_target_0 dc 0
Vlarge_target_0 large_target_0 0 dc {v_vo}
Vlarge_vbp large_vbp 0 dc {v_vbp}
Vlarge_vbn large_vbn 0 dc {v_vbn}
Vlarge_vcp large_vcp 0 dc {v_vcp}
Vlarge_vcn large_vcn 0 dc {v_vcn}
Vlarge_vsh large_vsh 0 dc {v_vsh}

.control
set wr_singlescale
set wr_vecnames

* test current against VO's target
dc ilarge_test -1.2m 1.2m 0.1m vlarge_offset -0.35 0.45 0.05
let current = i(vlarge_fb) + i(vlarge_test)
* probes
.endc
.end
