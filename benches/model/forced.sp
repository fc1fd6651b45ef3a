DULTRA model parameters: gain at 35 MHz and output level against each bias line's error

.include benches/lib/cmut.spice
.include benches/lib/drivers.spice

* the READY state's levels arrive as v_in, v_vo and v_<line> for the lines vbp, vbn, vcp, vcn, vsh

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* closed loop with each bias line forced to its level plus an offset
Xforced_core forced_in forced_vo forced_vo forced_vbp forced_vbn forced_vcp forced_vcn forced_vsh bias_on vdd 0 dultra_core
Xforced_sel forced_elem_a forced_elem_b forced_in sel_a sel_b pre forced_vddg vdd 0 dultra_sel
Xforced_hold forced_in sel_a sel_b pre vdd 0 dultra_hold
Xforced_oe forced_vo forced_out oe vdd 0 dultra_oe
Xforced_elem_a forced_elem_a cmut_element noisy=0
Xforced_elem_b forced_elem_b cmut_element noisy=0
Xforced_load forced_out tgc_load
Iforced_echo 0 forced_elem_a dc 0 ac 1
Vforced_vbp forced_vbp forced_vbp_0 dc 0
Vforced_vbn forced_vbn forced_vbn_0 dc 0
Vforced_vcp forced_vcp forced_vcp_0 dc 0
Vforced_vcn forced_vcn forced_vcn_0 dc 0
Vforced_vsh forced_vsh forced_vsh_0 dc 0
Vforced_vbp_0 forced_vbp_0 0 dc {v_vbp}
Vforced_vbn_0 forced_vbn_0 0 dc {v_vbn}
Vforced_vcp_0 forced_vcp_0 0 dc {v_vcp}
Vforced_vcn_0 forced_vcn_0 0 dc {v_vcn}
Vforced_vsh_0 forced_vsh_0 0 dc {v_vsh}

.control
foreach line vbp vbn vcp vcn vsh
  foreach offset -0.3 -0.2 -0.1 -0.05 -0.02 -0.01 -0.005 0 0.005 0.01 0.02 0.05 0.1 0.2 0.3
    alter vforced_$line dc = $offset
    op
    let level = v(forced_vo)
    echo "level $line $offset $&level"
    ac lin 1 35meg 35meg
    let gain = db(v(forced_out))
    echo "gain $line $offset $&gain"
  end
  alter vforced_$line dc = 0
end
.endc
.end
