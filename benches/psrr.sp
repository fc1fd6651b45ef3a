DULTRA supply rejection: small AC on the supply with the front end static as when READY

.include netlist/dultra_afe.spice
.include benches/lib/cmut.spice
.include benches/lib/drivers.spice
.include benches/lib/harness.spice

* controls as when READY, each from a kit buffer
Xready en bias_on pre sel_a sel_b oe vdrv vdrv ready_controls

* echo current
Iecho 0 elem_a dc 0 ac 1

Xafe elem_a elem_b ibias out vo vo en bias_on pre sel_a sel_b oe bias_ok sw_ok vdd 0 dultra_afe

.control
* transimpedance first, for the rejection referred to the input
ac dec 100 100k 200meg
let zt = abs(v(out))
set signal_plot = $curplot

* 1 V of ripple on the supply, which the bias source and the control drivers share, echo source off
alter iecho acmag=0
alter vdd acmag=1
ac dec 100 100k 200meg
let psr_db = db(v(out))

* input-referred: the ripple against the echo current that gives the same output, in dBOhm
let psrr_in_dbohm = db({$signal_plot}.zt/abs(v(out)))

* figures at the listed frequencies and the worst over the range
meas ac psr_100k find psr_db at=100k
meas ac psr_1m find psr_db at=1meg
meas ac psr_10m find psr_db at=10meg
meas ac psr_35m find psr_db at=35meg
meas ac psr_200m find psr_db at=200meg
meas ac psr_worst max psr_db from=100k to=200meg
meas ac f_worst max_at psr_db from=100k to=200meg

meas ac psrr_in_100k find psrr_in_dbohm at=100k
meas ac psrr_in_1m find psrr_in_dbohm at=1meg
meas ac psrr_in_10m find psrr_in_dbohm at=10meg
meas ac psrr_in_35m find psrr_in_dbohm at=35meg
meas ac psrr_in_200m find psrr_in_dbohm at=200meg
meas ac psrr_in_worst min psrr_in_dbohm from=100k to=200meg
meas ac f_in_worst min_at psrr_in_dbohm from=100k to=200meg

* A max or min measure can leave out the sweep's last point, so 200 MHz is compared on its own.
if psr_200m > psr_worst
  let psr_worst = psr_200m
  let f_worst = 200e6
end
if psrr_in_200m < psrr_in_worst
  let psrr_in_worst = psrr_in_200m
  let f_in_worst = 200e6
end

let f_worst_mhz = f_worst/1e6
let f_in_worst_mhz = f_in_worst/1e6
echo "psr_100k_db = $&psr_100k"
echo "psr_1m_db = $&psr_1m"
echo "psr_10m_db = $&psr_10m"
echo "psr_35m_db = $&psr_35m"
echo "psr_200m_db = $&psr_200m"
echo "psr_worst_db = $&psr_worst"
echo "psr_worst_mhz = $&f_worst_mhz"
echo "psrr_in_100k_dbohm = $&psrr_in_100k"
echo "psrr_in_1m_dbohm = $&psrr_in_1m"
echo "psrr_in_10m_dbohm = $&psrr_in_10m"
echo "psrr_in_35m_dbohm = $&psrr_in_35m"
echo "psrr_in_200m_dbohm = $&psrr_in_200m"
echo "psrr_in_worst_dbohm = $&psrr_in_worst"
echo "psrr_in_worst_mhz = $&f_in_worst_mhz"

set wr_singlescale
set wr_vecnames
wrdata psrr.txt psr_db psrr_in_dbohm

* worst over the band, on a linear sweep whose first and last points are the band's edges
ac lin 141 17.5meg 52.5meg
let band_db = db(v(out))
let psrr_worst = vecmax(band_db)
echo "psrr_worst_db = $&psrr_worst"
.endc
.end
