* Bench harness: supplies, both elements, the chip's bias source and the TGC load

* The noise bench sets element_noise=0 after this include, so the motional resistors are quiet there.
.param element_noise=1

* supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vdrv vdrv 0 {vdd}

* elements, bias source and load
Xelem_a elem_a cmut_element noisy={element_noise}
Xelem_b elem_b cmut_element noisy={element_noise}
Xibias ibias vdd vref ibias_source
Xload out tgc_load
