DULTRA slow supply ramp: the front end as when READY, swept through VDD in small steps, against bias_ok

* A supply ramp of 100 us or slower moves VDD by at most 6 mV in the 0.3 us (two synchroniser
* cycles and the wake-up sequence) from bias_ok to READY, so READY rises where bias_ok trips, and
* the front end then sits at its static point for that VDD.
* This deck sweeps VDD up to the corner's value, finds where bias_ok rises, and compares the output
* level and the gain at 35 MHz there with their values at the corner's supply.

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/harness.spice

.csparam vdd_final={vdd}

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* echo current
Iecho 0 elem_a dc 0 ac 1

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

.control
* rising sweep, so bias_ok follows its rising threshold; 2 mV steps
dc Vdd 0.9 $&vdd_final 2m
let ok_rel = v(bias_ok) - v(vdd)/2
meas dc vdd_at_ok find v(vdd) when ok_rel=0 rise=last
echo "vdd_at_ok_v = $&vdd_at_ok"
let vdd_ready = vdd_at_ok + 2m
set vdd_ready = "$&vdd_ready"

* the front end at the corner's supply
alter Vdd dc = $&vdd_final
op
let vo = v(vo)
set vo_final = "$&vo"
ac lin 1 35meg 35meg
let zt = db(v(out))
set zt_final = "$&zt"

* and one step above the trip, where READY rises on a slow ramp
alter Vdd dc = $vdd_ready
op
let vo = v(vo)
let load_vsd = v(vdd) - v(xafe.xcore.p1)
set vo_ready = "$&vo"
set load_vsd = "$&load_vsd"
ac lin 1 35meg 35meg
let zt = db(v(out))

let level_err = abs($vo_ready - $vo_final)*1e3
let gain_err = abs(zt - $zt_final)
echo "vo_final_v = $vo_final"
echo "vo_at_ok_v = $vo_ready"
echo "load_vsd_at_ok_v = $load_vsd"
echo "level_err_mv = $&level_err"
echo "gain_err_db = $&gain_err"
.endc
.end
