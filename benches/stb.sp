DULTRA loop stability: Tian probe between VO and FB, macro static as when READY, then with both series switches open

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/harness.spice

* controls as when READY, each from a kit buffer
Vselect select 0 {vdd}
Xready en bias_on pre sel_a sel_b oe select vdrv ready_controls

* loop broken between the follower's output and the feedback network
Xafe elem_a elem_b ibias out vo fb en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe
Vprobe vo fb dc 0 ac 0
Iprobe 0 fb dc 0 ac 0

.control
* voltage injection, then current injection (Middlebrook's double injection)
alter vprobe acmag=1
ac dec 200 100k 5g
let tv = -v(vo)/v(fb)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 200 100k 5g
let ip = i(vprobe)
let ti = -ip/(ip + 1)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=unity
meas ac loop_dc find loop_db at=100k
let pm_deg = 180 + phase_unity
let ugf_mhz = unity/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&loop_dc"

* both series switches open, as for the cycle of a SEL change
alter vselect dc=0
alter iprobe acmag=0
alter vprobe acmag=1
ac dec 200 100k 5g
let tv = -v(vo)/v(fb)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 200 100k 5g
let ip = i(vprobe)
let ti = -ip/(ip + 1)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_open when loop_db=0 fall=1
meas ac phase_open find loop_deg at=unity_open
let pm_open_deg = 180 + phase_open
let ugf_open_mhz = unity_open/1e6
echo "pm_open_deg = $&pm_open_deg"
echo "ugf_open_mhz = $&ugf_open_mhz"
.endc
.end
