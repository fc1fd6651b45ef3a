DULTRA core transimpedance: AC current into IN of the core alone, bias lines from kit diodes

.include netlist/dultra_core.spice
.include benches/lib/cmut.spice

* supply
Vdd vdd 0 {vdd}

* element, echo current and load
Xelem in cmut_element
Iecho 0 in dc 0 ac 1
Xload vo tgc_load

* bias lines as in dultra_bias
* The lines keep the bias block's filters: unfiltered, D1 and VO move the cascode, load and
* sink gates, and the bench reads 0.3 dB high at 35 MHz and 15 MHz wider at tt.

* VBP line
Ivbp pbr 0 70u
XMP3 pbr pbr vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XRP pbr vbp 0 sky130_fd_pr__res_high_po w=1.41 l=51.3
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* VBN line
Ivbn vdd nbr 50u
XMN2 nbr nbr 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.35 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16
XRN nbr vbn 0 sky130_fd_pr__res_high_po w=1.41 l=59.9
XCN vbn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* VCP line
Ivcp vcp 0 50u
XMA4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* VCN line
Ivcn vdd vcn 100u
XMA2 vcn vcn na 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRA na 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.45
XCA vcn 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* VSH line
* In the macro XMS11 carries VG/(7 Rf), 63 to 91 uA over the corners; 72.5 uA is its value at
* tt, so XM5 carries three times that and VO sits near its level in the macro at tt.
Ivsh shr 0 72.5u
XMS11 shr shr vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
XRS shr vsh 0 sky130_fd_pr__res_high_po w=1.41 l=86.1
XCS vsh vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* core, on, FB tied to VO
Xcore in vo vo vbp vbn vcp vcn vsh vdd vdd 0 dultra_core

.control
op
let vo_dc = v(vo)
echo "vo_dc = $&vo_dc"

ac dec 200 1meg 2g
let zt = db(v(vo))
meas ac zt35 find zt at=35meg

* the -3 dB point is taken against the in-band peak, as in the ac bench
meas ac zt_peak max zt from=17.5meg to=52.5meg
let zt_edge = zt_peak - 3
meas ac f3db when zt=zt_edge fall=last
let f3db_mhz = f3db/1e6
echo "zt35_dbohm = $&zt35"
echo "zt_peak_dbohm = $&zt_peak"
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
