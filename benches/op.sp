DULTRA operating point: the front end static as when READY, node levels and each core device's room

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/harness.spice

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

.control
op

* node levels
let vo_v = v(vo)
let in_v = v(xafe.in)
let d1_v = v(xafe.xcore.d1)
let n1_v = v(xafe.xcore.n1)
let p1_v = v(xafe.xcore.p1)
let vsh_v = v(xafe.vsh)
let idd_ma = -i(vdd)*1e3
echo "vo_v = $&vo_v"
echo "in_v = $&in_v"
echo "d1_v = $&d1_v"
echo "n1_v = $&n1_v"
echo "p1_v = $&p1_v"
echo "vsh_v = $&vsh_v"
echo "idd_ma = $&idd_ma"

* input device
let m1_id_ma = @m.xafe.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
let m1_gm_ms = @m.xafe.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
echo "m1_id_ma = $&m1_id_ma"
echo "m1_gm_ms = $&m1_gm_ms"

* room above VDSAT, NMOS as vds - vdsat and PMOS as the same on magnitudes
let m1_room_v = @m.xafe.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xafe.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mc_room_v = @m.xafe.xcore.xmc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xafe.xcore.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2_room_v = abs(@m.xafe.xcore.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xafe.xcore.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let m2c_room_v = abs(@m.xafe.xcore.xm2c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xafe.xcore.xm2c.msky130_fd_pr__pfet_01v8[vdsat])
let m4_room_v = @m.xafe.xcore.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xafe.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let m3_id_ma = @m.xafe.xcore.xm3.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
echo "m1_room_v = $&m1_room_v"
echo "mc_room_v = $&mc_room_v"
echo "m2_room_v = $&m2_room_v"
echo "m2c_room_v = $&m2c_room_v"
echo "m4_room_v = $&m4_room_v"
echo "m3_id_ma = $&m3_id_ma"
.endc
.end
