DULTRA supply paths: each path's share of the gain from VDD to OUT over the band, as a phasor

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/harness.spice

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

* path holders
* Each is negligible until altered to 1 F. An NMOS gate line is then held still, and a PMOS gate
* line is held on VDD, which is where an ideal line would sit in either case.
Cq_gate xafe.xsel.gser_a 0 1e-18
Cq_vbp xafe.vbp vdd 1e-18
Cq_vbn xafe.vbn 0 1e-18
Cq_vsh xafe.vsh vdd 1e-18
Cq_vcn xafe.vcn 0 1e-18
Cq_vcp xafe.vcp vdd 1e-18
* The follower's drain has a node of its own only in the split schematic core that
* `make psrr-paths` builds. Elsewhere the node is unconnected and the path reads zero.
Cq_fol xafe.xcore.vddf 0 1e-18
Rq_fol xafe.xcore.vddf 0 1g

.control
* 1 V of ripple on the supply, which the bias source and the control drivers share
alter vdd acmag=1

* the whole gain, on a linear sweep whose first and last points are the band's edges
ac lin 141 17.5meg 52.5meg
set all_plot = $curplot
let all_db = db(v(out))
let all_ph = 180/pi*ph(v(out))
let edge_low = all_db[0]
let middle = all_db[70]
let edge_high = all_db[140]
let worst = vecmax(all_db)
echo "all_17m5_db = $&edge_low"
echo "all_35m_db = $&middle"
echo "all_52m5_db = $&edge_high"
echo "all_worst_db = $&worst"

* each path alone, as the whole gain less the gain with that path held
foreach path gate vbp vbn vsh vcn vcp fol
  alter cq_$path = 1
  ac lin 141 17.5meg 52.5meg
  let share = {$all_plot}.v(out) - v(out)
  let size = vecmax(mag(share))
  if size > 1e-9
    let share_db = db(share)
    let share_ph = 180/pi*ph(share)
    let edge_low = share_db[0]
    let edge_low_ph = share_ph[0]
    let middle = share_db[70]
    let middle_ph = share_ph[70]
    let edge_high = share_db[140]
    let edge_high_ph = share_ph[140]
    let worst = vecmax(share_db)
    echo "{$path}_17m5_db = $&edge_low"
    echo "{$path}_17m5_deg = $&edge_low_ph"
    echo "{$path}_35m_db = $&middle"
    echo "{$path}_35m_deg = $&middle_ph"
    echo "{$path}_52m5_db = $&edge_high"
    echo "{$path}_52m5_deg = $&edge_high_ph"
    echo "{$path}_worst_db = $&worst"
  end
  alter cq_$path = 1e-18
end

* what is left with every path held
foreach path gate vbp vbn vsh vcn vcp fol
  alter cq_$path = 1
end
ac lin 141 17.5meg 52.5meg
let rest_db = db(v(out))
let edge_low = rest_db[0]
let middle = rest_db[70]
let edge_high = rest_db[140]
let worst = vecmax(rest_db)
echo "rest_17m5_db = $&edge_low"
echo "rest_35m_db = $&middle"
echo "rest_52m5_db = $&edge_high"
echo "rest_worst_db = $&worst"
.endc
.end
