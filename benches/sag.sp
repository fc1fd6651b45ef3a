DULTRA supply sag: VDD falls below the switch test's trip while READY is high and returns 1 us later

.include netlist/dultra.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/stimulus.spice
.include benches/lib/harness.spice

.param t_en=100n
.csparam vdd_final={vdd}

* logic pins through kit buffers
.param clk_period=25n
Vclk clk_source 0 pulse(0 {vdd} 5n 0.5n 0.5n {clk_period/2 - 0.5n} {clk_period})
Ven en_source 0 pulse(0 {vdd} {t_en} 1n 1n 1 2)
Vsel sel_source 0 0
Xclk clk_source clk vdrv pin_driver
Xen en_source en vdrv pin_driver
Xsel sel_source sel vdrv pin_driver

* echo tone
Itone 0 elem_a sin(0 {tone_amp} {tone_freq})

Xdut elem_a elem_b ibias clk en sel out ready vdd 0 dultra

* Probe copy of element A's series switch, its gate and source copied from the macro, read at
* 100 uA with 1 kOhm across it so that an open switch stays in range
Egate probe_gate 0 xdut.xafe.xsel.gser_a 0 1
Esource probe_source 0 xdut.xafe.in 0 1
Iprobe 0 probe_drain 100u
Rprobe probe_drain probe_source 1k
Xprobe probe_drain probe_gate probe_source 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2352 nf=336 ad=341.04 as=343.07 pd=2449.44 ps=2464.02

* The bias block alone on its own supply finds the switch test's trip by bisection of static
* points, then sleeps on 0 V through the transient.
Vtest test_vdd 0 {vdd}
Xtest_ibias test_ibias test_vdd test_vdd ibias_source
Xtest test_ibias test_vdd test_vdd 0 test_vbp test_vbn test_vcp test_vcn test_vsh test_ok test_sw_ok test_vdd test_vdd 0 dultra_bias

.save v(out) v(ready) v(en) v(vdd) v(xdut.oe) v(xdut.sw_ok) v(probe_drain) v(probe_source) v(test_sw_ok)

.control
* the macro sits unpowered through the search, so its latches cost nothing there
alter Vdd dc = 0
set low = 1.0
set high = $&vdd_final
repeat 10
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter Vtest dc = $middle
  op
  if v(test_sw_ok) > $middle/2
    set high = $middle
  else
    set low = $middle
  end
end
let vdd_trip = $middle
let vdd_sag = vdd_trip - 50m
echo "vdd_trip_v = $&vdd_trip"
echo "vdd_sag_v = $&vdd_sag"
alter Vtest dc = 0

* a trip at either end of the search leaves sag.txt unwritten, so the post script fails
if vdd_trip > $&vdd_final - 5m
  echo "the switch test fails up to the corner's supply"
  goto done
end
if vdd_trip < 1.005
  echo "the switch test passes down to 1 V"
  goto done
end

* READY is up near 0.55 us; the sag runs from 0.8 to 1.8 us with 1 ns edges
alter Vdd dc = $&vdd_final
alter @vdd[pwl] = [ 0 $&vdd_final 800n $&vdd_final 801n $&vdd_sag 1801n $&vdd_sag 1802n $&vdd_final ]
tran 0.25n 3u
let out = v(out)
let ready = v(ready)
let en = v(en)
let supply = v(vdd)
let oe = v(xdut.oe)
let sw_ok = v(xdut.sw_ok)
let ron = 1/(100u/(v(probe_drain) - v(probe_source)) - 1/1k)
set wr_singlescale
set wr_vecnames
wrdata sag.txt out ready en supply oe sw_ok ron
label done
.endc
.end
