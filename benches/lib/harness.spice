* Bench harness: supplies, both elements, the chip's bias source and the TGC load

* The noise bench sets element_noise=0 after this include, so the motional resistors are quiet there.
.param element_noise=1

* supplies
* One supply for the macro, the chip's bias source and the control drivers, as on the chip: the
* last two follow VDD through ideal buffers, so a ripple, a ramp or a sag on Vdd reaches all three
* while I(Vdd) stays the macro's own. A deck that moves the supply alters Vdd's dc, acmag or pwl.
Vdd vdd 0 dc {vdd} ac 0
Eref vref 0 vdd 0 1
Edrv vdrv 0 vdd 0 1

* elements, bias source and load
Xelem_a elem_a cmut_element noisy={element_noise}
Xelem_b elem_b cmut_element noisy={element_noise}
Xibias ibias vdd vref ibias_source
Xload out tgc_load
