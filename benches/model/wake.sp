DULTRA model parameters: front end waking from sleep with the controls timed as the sequencer's

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/harness.spice

* the times t_en, t_on, t_release, t_oe and t_stop arrive from the model
.param t_edge=0.5n

* controls from kit buffers, in the order that the sequencer gives them
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en + t_edge} {vdd})
Von on_source 0 pwl(0 0 {t_on} 0 {t_on + t_edge} {vdd})
Vpre pre_source 0 pwl(0 0 {t_on} 0 {t_on + t_edge} {vdd} {t_release} {vdd} {t_release + t_edge} 0)
Voe oe_source 0 pwl(0 0 {t_oe} 0 {t_oe + t_edge} {vdd})
Vlow ctl_low 0 0
Xen en_source en vdrv pin_driver
Xbias_on on_source bias_on vdrv pin_driver
Xsel_a on_source sel_a vdrv pin_driver
Xpre pre_source pre vdrv pin_driver
Xoe oe_source oe vdrv pin_driver
Xsel_b ctl_low sel_b vdrv pin_driver

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

.tran 0.05n {t_stop} 0 0.2n

.control
run
set wr_singlescale
set wr_vecnames

* the wrdata line of wake.txt
* probes
.endc
.end
