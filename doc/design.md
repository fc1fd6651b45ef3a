# How DULTRA works

DULTRA turns the echo current of one of two CMUT elements into a voltage for the TGC input. The core is a
resistive-feedback transimpedance amplifier: Rf (about 1.18 kOhm) sets 61 dBOhm, and a high-gain amplifier
holds its input node IN nearly still, so the element's 45 pF takes almost none of the echo current. Between echoes the macro
sleeps, and a small sequencer wakes it from sleep in about 20 cycles of its 40 MHz clock.

## Signal path

The selected element reaches IN through a wide NMOS series switch in `dultra_sel`. IN is the gate of M1, an
lvt common-source device at 2.0 mA. Its drain current flows through an lvt cascode (XMC) into D1, where a
cascoded PMOS load (XM2 with its cascode XM2C) returns 0.7 mA. The other 1.3 mA of M1's current comes from a
PMOS bleed (XMB) that feeds the node between M1 and its cascode, so the load only carries a third of the
current. That keeps the load's VDSAT near 0.12 V and leaves room for its cascode at 1.62 V.

With both sides cascoded, D1 is a high-impedance node (about 13.6 kOhm at tt), so the DC gain from IN to D1
is about 340, and above D1's pole near 20 MHz the stage is an integrator set by M1's gm (about 28 mS) and
D1's capacitance (about 0.67 pF). The gain at 35 MHz is about 140 (model figures at tt, extracted core). An lvt follower (XM3) in its own deep n-well,
body on its source, buffers D1 onto VO, and an NMOS sink (XM4, 1.5 to 1.7 mA) pulls it down. Rf and
Cf (1.8 pF) return VO to IN. `dultra_oe` passes VO to OUT through a transmission gate and pulls OUT to VSS
while the output is disabled.

The loop has two integrators: D1, and IN with the element's capacitance against Rf (a pole near 2.7 MHz).
Cf adds the zero near 75 MHz that gives 55 to 61 degrees of phase margin at the four corners, and the follower's pole (VO
carries Cf and the 3.2 pF TGC load) is the next one above the crossover near 200 MHz. At 35 MHz the loop
gain is about 10, against 2.3 in the first cut, which is what the linear range is bought with: the input
swing at 0.4 Vpp out is about 1.5 mV, and every harmonic made inside the loop is divided by it.

The follower makes most of the distortion. It drives Cf, Rf, the TGC load and the sink's coupling into
VBN, so at 0.4 Vpp and 35 MHz its current swings by about a third of its 1.6 mA, and its VGS carries a
second harmonic near -40 dBc of VO, which the loop gain at 70 MHz brings down to about -51 dBc. M1's
curvature and D1's own conductance are each 10 to 15 dB below it and partly cancel its second harmonic.
The third harmonic comes from the top of D1's swing at the slow corners, where the load cascode's VSD
falls to 0.22 V (ss_cold), and from the sink at ff_hot, whose VDS falls to 0.16 V. This is what the
model's harmonic balance finds from its fitted curves (model runs at the four corners outside CI, on the
extracted core), within 0.6 to 2.6 dB of the thd bench's THD.

## Output level

At DC no signal current flows, so VO would sit at IN, which is M1's VGS (0.62 to 0.72 V over corners). A
PMOS (XM5) sources a shift current Ish into IN that flows through Rf, so VO = VGS1 - Ish Rf. The bias block
makes Ish with a small V-I converter. XMS1 is M1 at a twentieth of its width and current, so its gate G
sits at M1's VGS. An amplifier (the pair XMS3, XMS4 with its mirror) drives the gate SHR of XMS11 until
the top Q of a resistor string (seven units of Rf) equals G, so XMS11 carries VG / 7 Rf, 72.5 uA at tt with Rf at 1.29 kOhm (operating point of the whole front end on the schematic, before the core was drawn).
XM5 is three times XMS11 with its drain at the same level, and the string's lower four units stand for
VX, so Ish Rf = VG - VX and VO lands on VX = 4/7 VG. The output level is a ratio of resistors times a
replica VGS. It does not depend on VDD or on the resistor corner, and no term is a small difference of
large currents. 5 pF on SHR is the dominant pole of this loop (71 to 76 degrees of margin), and a
20 kOhm, 5 pF filter keeps the amplifier's noise off XM5.

VO tracks VGS a little (0.36 V at ff_hot, 0.41 V at ss_cold). That is not what the headroom wants: at
ss_cold it takes about 20 mV off the top of D1, and at ff_hot about 25 mV off the sink. THD still keeps
at least 3.5 dB at the four corners (-43.6 dBc at ff_hot on the extracted core), so we kept the simpler
scheme.

## Bias lines

`dultra_bias` takes the chip's 50 uA at IBIAS into a diode with a low-voltage cascode (NG). Every line
is a mirror from there:

| Line | Drives | Made by | Filter |
|---|---|---|---|
| VBP | load XM2 and bleed XMB | 70 uA into a PMOS diode at their density | 5.4 kOhm, 30 pF to VDD and 7 pF of gate, about 200 ns |
| VBN | sink XM4 | about 58 uA from the level shift's V-I converter (SHR) into an NMOS diode at its density | 14 kOhm, 10 pF and 4 pF of gate, about 200 ns |
| VCP | load cascode XM2C | 50 uA into a PMOS diode with a sixth of XM2C's W/L per current | 20 kOhm, 5 pF, 100 ns |
| VCN | input cascode XMC | 100 uA into a replica of XMC over 0.2 V in a resistor | 20 kOhm, 6 pF, 120 ns |
| VSH | level shift XM5 | the V-I converter above | 20 kOhm, 5 pF, 100 ns |

The filters keep the mirrors' noise out of the band, and they keep the supply's ripple out of it too.
A PMOS line's capacitor returns to VDD and an NMOS line's to VSS, because each line must follow the rail
its devices' sources sit on. VBP carries most of its capacitance to VDD, since the bleed's gate-drain
overlap would otherwise pull it toward N1 by a few mV per volt of ripple (see Supply rejection, What was
changed). During pre-charge each filter resistor is bypassed
and a ten-times boost leg drives VBP and VBN, and the V-I converter's tail is boosted twenty times into a
diode load (XMS19) sized so that the boosted pair leaves SHR near its operating point.

The sink's line is mirrored from the V-I converter rather than from IBIAS. The converter's current is
the replica's VGS over seven units of Rf, which moves only with the square root of IBIAS, so the
follower keeps the current its THD needs when IBIAS sits at 40 uA, the low end of its operating range;
the row thd_ibias runs both ends at ss_cold and ff_hot.

bias_ok holds the sequencer in reset until VDD is high enough for the whole front end, so EN may be high
while the supply ramps. It rises only when three replicas agree. A diode at the load's density must carry
its share of IBIAS, a load replica over a replica of D1's peak must leave the sink its room, and a 7 um
finger of the series switch, its gate on the switch's own filtered gate supply VDDG and its source on a
replica of IN, must pass about 24 uA with less than 75 to 80 mV across it. The last test is the switch
test. It sets the trip, because on a slow supply ramp READY rises where bias_ok does and the series
switch's Ron is what the gain error follows there (about 0.02 dB per Ohm). Once bias_ok is up, the switch
test no longer holds it. bias_ok then falls only where the sink's replica loses its room, 60 to 135 mV
lower, and the detector draws about 15 uA more than before with EN high and nothing while EN is low.
bias_ok falls only after about 20 ns, so the small dip of the reference when pre-charge starts does not
reset the sequencer.

The switch test stays live while the macro receives and goes to the sequencer as SW_OK. Its own
hysteresis is only the 1 uA that XMK32 adds to the test current while it fails. In the sag bench at
ss_cold (VDD at 1.53 V) READY falls before the real switch passes 7 Ohm, which leaves room for the
replica's mismatch of about 1 Ohm sigma under the 10 Ohm of the row sag. The test passes again at a
lower Ohm figure once VDD is back at 1.62 V, because the replica's references sit on VDD. If the supply sags while
READY is high, the series switch's gate decays behind its 400 ns filter, the switch test fails, and the
sequencer drops READY at once while OE stays high, so OUT never steps to ground. When the test passes
again READY returns through the settling count (see the sequencer below).

## Supply rejection

Every path from VDD reaches OUT through the loop's noise gain, about 12 at 35 MHz and 16 at 52.5 MHz,
because the element's 45 pF makes IN's impedance fall with frequency. The largest path was the series
switch's gate. The closed 2352 um switch couples about 3.5 pF from its gate onto IN, and its driver ran
from VDD. The last stage of each gate driver now takes its supply VDDG from VDD through 10 kOhm and 40 pF
to VSS (about 400 ns). The gate draws no DC, so VDDG sits at VDD. A PMOS bypasses the filter while PRE is
high, so a gate that closes at the start of pre-charge (at wake-up and after a SEL change) charges at full
speed. The bias lines are the next paths, and `doc/supply_rejection.md` gives each path's share as a
phasor over the band, before and after the fixes, with the runs that made them.

## Wake-up

EN high starts the reference and opens the clock gate. Once bias_ok is up and two synchroniser cycles have
passed, the sequencer turns the bias on with the selected element's switch closed and starts pre-charge
(7 cycles). The loop charges IN and the element through Rf while the lines are boosted. It then waits
8 cycles for the loop and the filters to settle, closes the output gate, and raises READY 2 cycles
later. The counts are in clock cycles, so a fast clock shortens both. With six settling cycles READY came
11 ns before the output had settled at ss_hot with CLK at 44 MHz, the top of its range, and with six
pre-charge cycles and eight settling cycles IN was still 0.3 V short at release at ss_cold and 44 MHz,
which left READY only 3 ns after settling. With seven and eight, `make clock-tolerance` (revision
326ae95, recorded in `doc/clock_tolerance.md`) gives READY 16.5 to 17.0 ns after settling at 44 MHz and
27.1 to 28.1 ns at 36 MHz at the four corners, with the wake-up 434 to 545 ns.
After power-up, bias_ok also waits for VDDG through the switch test, so EN raised 100 ns after a 20 ns
supply ramp misses the 1 us wake-up at tt, ss_cold and ss_hot, and READY then rises later.

## Sequencer

The clock gate (the kit's latch-based ICG) is closed whenever EN is low. With EN high it is open while
READY is low, while bias_ok is low, or while the SEL pin or either of its synchroniser stages differs from
the registered element.
While the macro receives and nothing is pending, no flop toggles on the supply. A change of SEL made with
the clock stopped reopens the gate through the pin's own term, and the gate stays open until every stage
has caught up, so even a half-cycle pulse is either taken whole or leaves nothing behind. The
synchronised pins are a vector, so a second pin of the same kind adds one entry.

SW_OK, the live switch test, drops READY at once through the reset of its flop, with no clock edge
needed, and clears a recovery count. READY returns only after SWITCH_CYCLES (by default the 8 settling
cycles) consecutive gated cycles with SW_OK high, and a wake-up or SEL change that reaches READY during
the count waits for it. OE, the bias, pre-charge and the element switches do not follow SW_OK. The
logic bench checks both behaviours with the clock stopped, counting a missed change and any gated clock
edge while READY is steady as failures.

## Changing the element

SEL is synchronised by two flops. A change drops READY and the output gate, opens both series switches
for one cycle, closes the new element's switch, and runs pre-charge, settling and READY as at wake-up.
While neither series switch is closed, and through pre-charge, `dultra_hold` connects 20 pF from IN to
VSS (a PMOS in accumulation with its well switched to VSS), so the loop keeps 66 to 71 degrees of
margin without an element. Its well sits at VSS also between holds (through a weak NMOS), so the
capacitor charges with IN during pre-charge and nothing moves when its switch opens or closes. The new
element, grounded until its switch closes, shares its charge with IN, which the loop then recovers
during pre-charge.

The selchange bench (`make review-runs`, run outside CI on revision e9777e7 with the extracted core)
raises SEL at 800 ns, while READY is high, with a 35 MHz tone on element B alone. At the four corners
READY falls 55 to 56 ns after the SEL edge, the two series gates are never high together (the lower of
the two stays under 4 mV), and READY rises again 505 ns after the edge, 20.7 to 21.1 ns after the
output has settled on the new element. The change costs the same time as a wake-up from EN.

## Behavioural model

`model/` is a Python model of the front end that the model bench fits at each corner to block runs of the
same netlists (the core extracted). It solves the cascoded stage, the follower and the loop on their nodes,
with the extracted coupling capacitors floating, and gives the transimpedance, the input noise density from
each device's share, the harmonics from the follower's, D1's and M1's large-signal curves by harmonic
balance at f, 2f and 3f, and the wake-up from each bias line's time constant and its error at release. From
the wake-up it runs a duty-cycled pulse-echo train and reports the earliest echo within 1 dB.

In model runs at the four corners outside CI it met the transistors at 35 MHz within 0.007 to 0.028 dB, the
noise density within about 3 %, and THD within 0.6 to 2.6 dB. Its band edge reads 2 to 12 MHz high,
because above 50 MHz a pole near 1.5 to 2 GHz that the model does not extract is missing (the follower's
gate resistance, the output gate's distributed RC or the series switch's, most likely). Its HD3 reads 9 to
11 dB low at ss_cold and ss_hot, because its static curve of D1 smooths the onset at the load cascode's
headroom. Its fitted curves end near 0.55 Vpp, so the long records (`doc/long_records.md`) stop there. CI
prints the model's figures beside the transistor benches' at each corner after its sign-off run.

## Layout

`layout/dultra_core.py` draws the core from the kit's layers with klayout.db, and `make layout` writes
`build/gds/dultra_core.gds`. It is about 150 um by 97 um (14,400 um2), most of it the bleed and load row
and the sink. The picture is `doc/dultra_core_layout.png`, made by `scripts/layout_png.py`.

![dultra_core layout](dultra_core_layout.png)

Every transistor is a row of fingers. The source and drain columns carry a metal1 strap each, and metal2
rails run along the row over the diffusion, one band per net, with vias from each strap to its own band
only. The gates of a row are joined by a poly bar above the diffusion, with a metal2 line over it. Substrate
and n-well taps run along both long sides of each large row. Nets between rows run on vertical metal3
trunks, which drop vias only onto rails of their own net, and on a few horizontal metal4 straps. The
ports are labelled on metal3 or metal4 in the top cell, and D1, N1 and P1 carry labels so that the benches
can probe them on the extracted netlist.

| Device | Fingers | Finger | Placed |
|---|---|---|---|
| XM1 | 60 | 5 um, L 0.25 | bottom right, below the input cascode |
| XMC | 40 | 5 um, L 0.15 | two rows above XM1 |
| XMB and XM2 | 76 and 40 | 20 um, L 0.5 | one row, drain columns interleaved evenly |
| XM2C | 20 | 20 um, L 0.25 | beside the load row |
| XM3 | 120 | 5 um, L 0.15 | two rows in its deep n-well, left |
| XM4 | 90 | 20 um, L 0.35 | bottom left |
| XM5 | 15 | 5 um, L 0.5 | above XM2C |
| Rf | 1 | 1.41 um x 4.4 um | right, above Cf |
| Cf | 1 | 30 um x 30 um MIM | bottom right |

The kit's transistor models are binned by finger width, with a bin edge at 7 um. A mirror therefore only
holds its ratio when both sides have fingers in the same bin, so each core device that mirrors a bias
line has fingers in the bin of its reference in `dultra_bias`. XMB and XM2 have the 20 um fingers of XMP3,
XMC the 5 um fingers of its replica XMA2, XM1 the 5 um fingers of the level-shift replica XMS1, and XM5
the 5 um fingers of XMS11. XM4's 20 um fingers share the top bin with XMN2's 25 um ones. The level scheme rests on the last two pairs
and on Rf being one unit of the resistor string in the bias block, drawn at the same width and length.
The bleed and the load share one row and one gate bar, so a gradient along the row moves both alike and
the load keeps its 0.7 mA.

The follower's isolated p-well sits in a deep n-well with an n-well ring on VDD, and two rows of p-well
taps tie it to VO. Magic does not extract the p-well to deep n-well junction (about 360 um2 on VO), so no
netlist holds it any longer. By the kit's diode model it is about 0.1 pF at VO's bias, against the 1.8 pF of Cf and the 3.2 pF
TGC load that VO drives.

The extraction is capacitance only, 2.3 pF of wiring in all. D1 carries 0.19 pF of it and N1 0.48 pF
(half of that to VDD, from N1's long rail over the bleed row), which moves the transimpedance at 35 MHz by
only 0.01 dB at tt against the schematic, because N1 is the low-impedance source of the cascode. The
wiring that matters most, about 80 fF from FB to IN, adds to Cf. Gate resistance is not extracted. For
M1 it is about 5 Ohm (60 fingers of 5 um, contacted at one end), which adds roughly a sixth to M1's own
voltage noise. DRC is clean in KLayout and in Magic, and LVS matches in netgen, as
`signoff run signoff/dultra_core.toml` checks.

## Operating points

From the op bench (`make review-runs`, front end as when READY, no tone) at each corner, run outside CI on
the netlists of revision e9777e7. The bench probes the core's devices by name, so it runs the schematic
core. At DC that is the same circuit as the extracted one, which adds only capacitance.

| Node or device | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VO (V) | 0.386 | 0.409 | 0.389 | 0.362 |
| IN (V) | 0.667 | 0.705 | 0.673 | 0.623 |
| D1 (V) | 0.944 | 1.052 | 0.965 | 0.827 |
| N1, M1's drain (V) | 0.259 | 0.223 | 0.293 | 0.250 |
| P1, the load's drain (V) | 1.646 | 1.476 | 1.454 | 1.804 |
| VSH (V) | 0.641 | 0.375 | 0.545 | 0.925 |
| M1 current (mA) and gm (mS) | 2.0, 29.8 | 2.0, 30.3 | 2.0, 26.3 | 2.1, 27.6 |
| Follower current (mA) | 1.73 | 2.16 | 1.54 | 1.83 |
| Room above VDSAT: M1, XMC (V) | 0.15, 0.61 | 0.12, 0.76 | 0.16, 0.58 | 0.13, 0.49 |
| Room above VDSAT: XM2, XM2C (V) | 0.04, 0.59 | 0.03, 0.31 | 0.04, 0.35 | 0.05, 0.86 |
| Room above VDSAT: sink XM4 (V) | 0.32 | 0.34 | 0.31 | 0.28 |
| Front-end supply current (mA) | 4.6 | 5.0 | 4.3 | 4.8 |

The room of XM2C and of the sink is at DC. With 0.4 Vpp at OUT, D1 swings about 0.23 V either way and VO
0.2 V, and the thd bench prints the least VSD of XM2C and the least VDS of the sink during the tone. It
reads them from the labelled nets P1, D1 and VO, because the extracted core's fingers can't be probed by
name.
