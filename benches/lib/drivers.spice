* Bench drivers: kit buffers for the logic pins and the chip's PMOS bias source

* logic pin driven from an ideal pulse source through a kit buffer, so the pin sees real edges
.subckt pin_driver SOURCE PIN VDRV
Xbuf SOURCE 0 0 VDRV VDRV PIN sky130_fd_sc_hd__buf_2
.ends pin_driver

* chip bias source: a reference into a pfet_01v8 diode, mirrored 1:1 onto IBIAS.
* The reference leg sits on its own supply VREF, so a bench counts only the output leg
* in the macro's supply current. With IBIAS clamped to VDD the output leg carries nothing.
* A row can move ibias_current over the operating range of 40 to 60 uA.
.param ibias_current=50u
.subckt ibias_source IBIAS VDD VREF
Iref gate 0 {ibias_current}
Xdiode gate gate VREF VREF sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Xout IBIAS gate VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends ibias_source

* the front end's controls as when READY: enabled, biased, output on, pre-charge off, element A
* selected while SELECT is high; each pin from a kit buffer on VDRV
.subckt ready_controls EN BIAS_ON PRE SEL_A SEL_B OE SELECT VDRV
Xen VDRV EN VDRV pin_driver
Xbias_on VDRV BIAS_ON VDRV pin_driver
Xsel_a SELECT SEL_A VDRV pin_driver
Xoe VDRV OE VDRV pin_driver
Xpre 0 PRE VDRV pin_driver
Xsel_b 0 SEL_B VDRV pin_driver
.ends ready_controls
