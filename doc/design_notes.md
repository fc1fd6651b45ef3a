# Design notes

Failures met while building DULTRA, with their cause and the fix. Figures are from schematic runs of
`signoff sim` at the corner named, unless a note says otherwise.

## Core amplifier

**Why the first cut's THD held only in a narrow window.** We studied it on copies of the front end with
ideal mirror currents, the filtered bias lines and a DC servo that sets VO, outside the product (figures at
35 MHz and 0.4 Vpp, schematic).
- The loop gain at 35 MHz was only 2.3 at tt (Tian probe: 7.3 dB at -89 degrees, 5.7 dB at ss_hot). D1's
  resistance (2.1 kOhm from the ro of M1 and the load) gave A0 = 43, and D1's pole sat near 30 MHz, so the
  amplifier gain from IN to D1 was 37 at 35 MHz. The input then swings about 7.6 mV.
- HD2 is set by M1's transconductance. In moderate inversion (gm/Id near 15) its second-order term is about
  v (gm/Id) / 4 of the signal current, 3 % (-31 dB) at 7.6 mV, and the loop divides it by |1 + T| of
  only 2.2 to 2.6. Zeroing every junction area in the core moved THD by less than 0.2 dB, and replacing the
  output gate and the selector by resistors by less than 0.6 dB, so the distortion is the core's own.
- M1's drain is D1. As D1 swings 0.23 V, M1's output conductance rises with its VDS while the load's falls
  with its own, and their second-order terms in the D1 current have opposite signs. Near the edge of the
  load's room the load's term grows until it cancels M1's HD2. That is the window: at ff_hot, where the
  load has room to spare, HD2 was -35.8 dBc at VO 0.35 V and -49.8 dBc at 0.50 V, and at ss_hot the
  window closed above 0.41 V as the load ran out of room.
- HD3 stayed below -44 dBc until the load left saturation.

**Why the lvt cascode on M1 (attempt 4) made THD worse at 1.62 V.** With M1's drain fixed by the cascode,
M1's half of the cancellation is gone, and the load's ro alone sets D1's resistance, so its nonlinearity
shows in full. The gain from IN to D1 doubled (37 to 73 at 35 MHz), but the D1 pole moved down to near
35 MHz, so the loop gain's phase at 35 MHz went from -89 to -102 degrees and |1 + T| only rose from 2.3 to
3.4. HD2 at ss_hot went from -45 to -33 dBc at VO 0.40 V. More output resistance buys linear range only if
it is linear itself and the loop keeps its phase.

**The revised core.** Both sides of D1 are cascoded, so D1 becomes an integrator up to a few MHz and the
gain at 35 MHz is set by gm1 / (2 pi 35 MHz C_D1), about 190. A cascoded PMOS load at 1.4 mA had no room at
1.62 V (0.40 V for two devices with VDSAT near 0.16 V), which a bleed fixes: 1.3 mA enters below the input
cascode, the load carries 0.7 mA, and its two devices fit in 0.30 V. M1 went to 2.0 mA (gm1 28 mS) and the
follower to about 1.5 mA with a 1800 um sink, because the follower's pole, loaded by Cf and the TGC input,
is the second pole of the loop. Cf grew to 1.8 pF for 55 degrees at ff_hot, and Rf to 4.4 um for 61 dBOhm
at tt. The loop gain at 35 MHz is now about 10 (20 to 24 dB), the input swings about 1.5 mV, and THD is
-44 to -47 dBc at the four corners.

**A cascode gate line with 5 kOhm of source impedance cost 4 dB of THD.** D1's swing reached VCN through
XMC's gate-drain capacitance and moved M1's drain. 2 pF on VCN, with its current raised to 100 uA, took
THD at tt from -41.5 to -45 dBc.

**No single VO fitted every corner once VDD left the level.** A level from IBIAS times a resistor would spread
by the resistor's 16 %, which at ss_hot (high passives) pushes VO into the top of D1's room. The level is now
4/7 of a replica of M1's VGS, from resistor ratios alone, and moves 0.36 to 0.41 V over the corners and by
less than 1 mV from 1.5 V to 1.62 V at ss_cold.

**THD at ff, 1.62 V, 85 C reads close to the limit, and the reading depends on the integrator.** The crossing
run gives -40.8 dBc there, against -43.9 dBc at ff_hot (1.98 V). The excess is third and fifth harmonic.
In exploration runs of the same deck it read -43.0 dBc with gear integration and -41.2 dBc with a tenfold
tighter reltol, each with a different mix of harmonics, and -45.9 dBc with the follower's p-well diode
(pw2dn) replaced by its 0.19 pF as a linear capacitor. Large lines on VBN, VCN, VCP or the hold capacitor
moved it by 1 dB at most. The kit's diode has a series resistance near zero, which makes transients stiff,
so we take most of the excess to be numerical. The row is met, but the 2 dB we aim for at the crossings is
not shown there, and the layout's own extraction of the well must be checked again.

## Core layout

**The first drawing took 14 % off M1's current.** The drawn core had 20 um fingers where the schematic had
5 um ones, and the bias block's references kept theirs at 5 um. The kit's models are binned by finger
width with an edge at 7 um, so the mirrors changed ratio: at tt M1 fell from 1.98 to 1.71 mA, the load from
0.61 to 0.52 mA, and the sink rose from 1.67 to 1.79 mA (core bench on the schematic). Each bias reference
now has fingers in the bin of the core devices it feeds (XMP3 and its PBR family at about 20 um, XMN2 and
XMN6 at 20 to 25 um), and the core's XM1, XMC and XM5 keep the 5 um fingers of their replicas XMS1,
XMA2 and XMS11.

**Wide fingers on the follower and the input cascode cost 4 dB of THD at ff_hot.** With the follower XM3
in 20 um fingers and XMC in 10 um ones, THD at ff_hot fell from -45.1 to -40.7 dBc (schematic, second
harmonic), about 2 dB from each. Both went back to 5 um fingers, and XMC's replica XMA2 with them. The
follower now takes two rows of 60 fingers in its deep n-well.

**A metal4 strap shorted D1 to P1.** The first routing pass let a strap drop vias onto any rail of its
net below it, so a strap over XM2C's P1 rail stacked a via and a metal3 pad into the D1 trunk beside it.
LVS found D1 on three PMOS drains. Straps now land only on metal3 trunks, and the drawing script checks
the spacing of every routed shape against the other nets before it writes the GDS.

**Both layout faults first broke a tie instead of the device.** The first Rf fault left the IN trunk at
the full-length resistor's head, so the short resistor was open at IN, and the first Cf fault shrank the
plate away from the FB and IN ties to Rf, which crashed the stability deck in the clean-clone CI run of
632a6d9. The IN trunk now follows Rf's head and Cf hangs from the ties, so each fault changes only its
device (58.2 dBOhm at ss_cold for the short Rf, 19.9 to 22.6 degrees for the small Cf).

**Magic wanted the gate contacts further from p+ diffusion.** The poly contacts of a PMOS gate bar sat
0.2 um from the diffusion, and Magic's full rules ask 0.235 um next to p+ (licon.9 with psdm.5a), which
KLayout's deck does not check. The bar's contacts now sit 0.25 um above the diffusion in every row.

**The follower's well junction left the netlists.** Magic extracts no p-well to deep n-well diode, so
LVS failed on the schematic's XDPW. The diode was taken out of the schematic. It is about 0.1 pF on VO,
which no run now holds.

## Bias

**The PMOS threshold left no room for a plain cascode.** pfet_01v8 has a VT of about 0.9 to 1.0 V at
L >= 0.25 um, so at ss_cold VBP leaves the NMOS branch only about 0.45 V. The mirrors use a low-voltage
cascode whose gate is set by a resistor.

**A series EN switch on IBIAS starved the reference at 1.62 V.** The switch now sits at the foot of the
reference diode, and the switched branches take their cascode gates from separate nodes (NCON, NCPRE,
NCEN).

**A ratio detector for bias_ok never tripped.** At low VDD every branch scales together. The detector now
compares against currents taken from IBIAS.

**The boost release disturbed the lines.** A source-side switch on the VBN boost left a 33 mV error, NMOS-only
bypass switches could not pull a line down from VDD, and the release glitch leaked onto the lines. The
switches are now on the drain side and are transmission gates, and the boost legs let go on a delayed copy
of PRE, so the glitch stays behind the filter resistors.

**Some geometries have no model bin.** W = 0.42 um with L = 20 um is fatal at ss, and a pfet of 6.88/0.8 with
two fingers at most corners. Every geometry in the core and bias was checked at nine corners.

**Three cycles of pre-charge were too few.** The lines settle in 50 to 60 ns, and the loop then still has to
charge IN. At ss_cold three cycles left VO 530 mV and VBN 16 mV off at release, four left 7.6 mV, and five
leave 4 mV or less. The sequencer pre-charged for five cycles (six since the hold capacitor, see Wake-up).

**ngspice's integrated input noise is not a number.** The kit's p-well diode has rs = 900e-12 with its area in
um^2, about 2e-12 Ohm, and `inoise_total` comes out NaN. The noise bench integrates the spectrum itself.

**The level-shift loop had 26 to 35 degrees of margin.** Its first cut used a 1.5 pF Miller capacitor
around XMS11, with the second pole at Q (27 kOhm of resistor string against the pair's gates). A Tian probe
at the pair's input, in an exploration copy of the bias block, showed the margin at six corners. The
string is now seven units instead of 23 and the pair half as wide, which moves the Q pole up four times,
and 5 pF on SHR makes the dominant pole: 71 to 76 degrees at tt, ss_cold, ss_hot, ff_hot, ff_cold and
sf_cold (exploration runs, schematic). No CI bench breaks this loop, because the break is inside the cell.

**VSH was 0.33 V off at release.** The pair's tail, boosted during pre-charge, had no room under the 0.65 V
of its inputs and slewed SHR from VDD at a few uA, and the Miller capacitor then drove Q below ground.
During pre-charge a diode at the density of XMS11 now loads SHR, so the boosted pair pre-sets the line to
within 14 to 27 mV of its final value, and the loop removes the rest behind the 100 ns filter.

**bias_ok dropped for a few ns as pre-charge started.** Switching the boost cascode gates onto IBIAS dips
the reference, and the bias_ok detector reset the sequencer, which restarted the wake-up 75 ns later. The
release errors that the wake-up bench printed were read at this false release. bias_ok now falls only
after about 20 ns (a weak pull-down and 0.3 pF), and the wake-up bench reads the release as the last fall
of PRE before READY.

**On a slow supply ramp READY rose while the series switch was still resistive.** READY rises where bias_ok
does, and the gain there was 1.17 dB short at ff_hot (bias_ok at 1.25 V) and 0.52 dB at ss_cold. The error
follows the switch's Ron, about 0.02 dB per Ohm, at every corner: with the selector's gates held at the
corner's supply the error at ss_cold stays under 0.03 dB from 1.40 V up. bias_ok now also waits for a
replica finger of the switch, its gate on VDD and its source on a replica of IN, to pass 5 uA within a
60 to 80 mV drop. The trips moved to 1.34 to 1.55 V and the error to 0.13 to 0.25 dB.

**The live switch test tripped above 10 Ohm with VDD sagged.** With 19 uA of test current while passing,
the sag bench at ss_cold (revision 780f8ea) saw SW_OK fall only as the real switch passed 10.3 Ohm,
because the replica's references sit on VDD, which had fallen by 100 mV. 21.8 uA while passing moves the
fall to 8.1 Ohm there and 8.8 Ohm at ff_hot, and moves the rising trip at ss_cold up by 12 mV to 1.566 V.

**The sag row missed 10 Ohm in one of ten mismatch samples.** With 21.8 uA of test current the switch
test fell as the real switch passed 8.1 Ohm at ss_cold, and `make sag-mismatch` (revision e3c9721) read
6.9 to 10.04 Ohm over ten samples (about 1 Ohm sigma), so one sample missed the row by 0.04 Ohm. The
replica is one 7 um finger over a small comparator, so its trip spreads more than the switch's. XMK31
now adds 19.3 uA in place of 16.8 uA, which moves the fall to about 7 Ohm and the rising trip up by
about 11 mV.

**THD at IBIAS 40 uA missed -40 dBc at ff_hot.** It read -38.8 dBc (HD2 -39.6 dBc), because the
follower's current and M1's followed IBIAS down by a fifth. Raising the sink's reference from PBR by 25 %
and by 40 % gave -40.7 and -41.3 dBc. The sink's reference is now mirrored from SHR instead, whose
VG / 7 Rf does not depend on IBIAS: -41.3 dBc at 40 uA and -44.3 dBc at 50 uA at ff_hot, with ss_hot
unchanged at -47.5 dBc (thd bench, schematic of the bias block, extracted core). The sink runs about
16 % stronger at tt.

## Supply rejection

**The series switch's gate carried VDD onto IN.** The 2352 um switch couples about 3.5 pF from its gate
onto IN, and the loop's noise gain of 12 to 16 in the band turned the driver's supply into −2.4 dB from
VDD to OUT at 35 MHz. The last driver stage now sits on VDDG, behind 10 kOhm and 40 pF, bypassed while
PRE. The psrr row's first attempt was this filter alone, which left −7.6 dB over the band at tt
(revision 9acb17e).

**The bias lines carried the rest.** The second attempt quieted VBP, VCN and VCP (Supply rejection, What
was changed) and took the band's worst to −10.6 dB at tt with 40 pF on VBP (revision 7eabaeb). 40 pF held
the boost back at ss_cold until READY rose 10 ns before settling, so VBP has 30 pF, and the row reads
−10.0 dB at tt (revision f553d3a). VSH on 10 kOhm and 10 pF was 0.4 V off at the end of pre-charge at
ss_cold, so it stayed at 20 kOhm and 5 pF.

**A larger VBP capacitor and cascodes in an undrawn core were the third attempt.** 80 pF on VBP gave
−11.0 dB at tt, and cascodes under the bleed and XM5 and over the follower gave −13.7 dB together.
Only those three with N1's extracted wiring capacitance removed reached −17.5 dB (edits of the
extracted netlist at tt, none drawn). The rest of the path is in the drawn core (the bleed's output
conductance and its drain columns between VDD columns), so the row psrr stays open with its best figure
until the core is redrawn.

## Wake-up

**READY one cycle after OE came before the output settled.** The settling time is read at the end of a
window of one 35 MHz period, so the output cannot count as settled until 28.6 ns after OE. READY now comes
two cycles after OE.

**The hold capacitor slowed pre-charge at ss.** With 20 pF held on IN through pre-charge, the loop must
charge about 49 pC, and at ss_hot IN was still 47 mV short at release. Pre-charge is now six cycles and
settling five, which gives READY 405 ns after EN with 18 to 21 ns of margin at the four corners. The
margin is set by the settling window, because the output cannot count as settled until one tone period
after OE.

**Six settling cycles broke the start-up run at ss_cold.** We tried a sixth cycle for margin on the 1 us supply
ramp at ss_hot, where the start-up row is met by only 1.4 ns. The wake-up bench gained its 25 ns, but the
start-up deck at ss_cold then stopped with "timestep too small" at 485 ns on the clock source's branch,
during the ramp. The sequencer went back to five cycles, and the thin start-up margin at ss_hot stayed until
the core was drawn (below).

**The extracted core lost the start-up margin at ss_hot.** On the extracted core READY came 7.5 ns before the
output had settled on the 1 us supply ramp at ss_hot, where the schematic left 11.7 ns. The wiring on IN,
N1 and D1 (0.16, 0.48 and 0.19 pF) slows the loop's last millivolts. With the follower's well diode out of
the netlists, the start-up deck at ss_cold now runs with a sixth settling cycle, so the sequencer settles
for six cycles. On the extracted core that gives 18.4 ns of margin at ss_hot and 20.6 ns at ss_cold on the
ramp (single runs of the start-up bench).

**Six settling cycles were too few with CLK at 44 MHz.** The counts are in cycles, so at the top of the
clock's range READY came 11 ns before the output had settled at ss_hot (wake-up bench, revision 626985a).
The sequencer now counts eight settling cycles.

**Six pre-charge cycles were too few with CLK at 44 MHz at ss_cold.** With eight settling cycles the
clock-tolerance runs (revision f553d3a) met every corner, but at ss_cold and 44 MHz IN was still 295 mV
short and VSH 97 mV off at release, against 64 mV and 27 mV at 36 MHz, and READY rose only 3.2 ns after
the output had settled. Six cycles are 136 ns at 44 MHz, which the boosted lines need at ss_cold. The
sequencer now pre-charges for seven cycles, which adds 25 ns to every wake-up at 40 MHz.

## Channel selector

**The planned series switch was too resistive.** 500 um of nfet_01v8 read 6.84 Ohm at ss_hot with its source
at 0.6 V, against 5 Ohm. The kit's model gives about 3400 Ohm um there, not the 2500 Ohm um of the estimate.
We widened the switch to 840 um in 7 um fingers, which read 4.08 Ohm at ss_hot.

**A fixed bias of 0.6 V hid the worst switch.** IN sits at VGS of M1, 0.69 V at ss_cold, where the body
effect leaves the series switch little overdrive, and 840 um read 8.4 Ohm there. The ron bench now runs the
whole front end as when READY, so the loop holds IN at its own level, and the switch is 1596 um wide. It
reads 4.41 Ohm at ss_cold and 2.99 Ohm at ss_hot, and adds about 4.5 pF to IN.

**The ron deck printed nothing for element A.** After `reset` the value measured for A was left in the first
plot and lost. The deck now carries it across as an ngspice variable.

**A switch sized at ss_cold missed 5 Ohm at fs and 0 C.** IN sits at 0.72 V there with the revised core,
the highest of any corner, and 1596 um read 5.85 Ohm. The switch is now 2240 um.

**The drawn core's fingers moved the worst switch past 5 Ohm again.** With the core's input device in the
model bin of its 5 um fingers, IN sits at 0.723 V at fs and 0 C, and 2240 um read 5.01 Ohm in the crossing
run. 2352 um (336 fingers of 7 um) reads 4.77 Ohm there.

## Output gate

**A 140 um NMOS in the transmission gate missed 25 Ohm.** It read 32 to 34 Ohm at VO = 0.65 V at ss, and its
change over the swing was worth about -49 dBc of second harmonic. 224 um gives at most 21 Ohm and about -55 dBc.

## Sequencer

**The reference model ran one cycle early on every SEL change.** Icarus 13 copies an element of a class
member's array wrongly (`a[1] = a[0]; a[0] = x` left `a[1]` holding x). The model now keeps two scalars.

**Icarus rejected parts of the bench.** It supports neither `inside` nor indexing an array of class handles
with a loop variable, so the bench uses explicit compares and two named model handles.

**The RTL flops stayed unknown after a reset at time zero.** A `negedge` reset misses an X-to-0 change made at
time zero. The bench holds its inputs unknown for the first nanosecond, as before the supply is up. The kit's
gate models reset on the level, so the gate-level run never had the problem.

**The netlist converter took a constant for a net.** `2'h0` was read as a net name. It is now rejected.

**Hold slack was thin at the fast corner.** With a hold margin of 0.1 ns the reset synchroniser had 0.105 ns of
slack. A margin of 0.25 ns gives 0.253 ns.

## Behavioural model

**Rf read from the operating point ignored temperature.** ngspice's `@r...[r]` gives the resistance before
its temperature coefficient, so the model was 0.22 dB off at ff_hot. Rf and Cf now come from the admittance
of the real instance with both ends held.

**The bias lines are not quiet at 35 MHz.** The gate-drain capacitance of the sink and the load drives VBN and
VBP. At tt VBN moves by about 1.4 % of VO, which is worth 0.23 dB of gain and took the model's band edge to
126 MHz against 110 MHz. The model now uses each line's measured impedance.

**The input current noise counted the amplifier's output noise.** With Rf returned to VO the noise run read
43 pA/rtHz instead of 6. The far end of Rf is now held.

**The line errors grow after release.** The loop's recovery kicks the lines through the same gate-drain
capacitances. Each line's error is read when OE rises and traced back along its own time constant.

**The first earliest-echo figure depended on the clock phase.** It now takes the worst over the phases at
which a transmit can end.

**Coupling capacitors of the drawn core were counted as grounded.** The extracted capacitors between D1
and N1 or P1, and between N1 and P1, went to ground at both ends, which put the model 0.11 to 0.16 dB off
the extracted transistors at 35 MHz. The cascoded stage is now solved on its nodes with such capacitors
floating, and the core's own IN and VO wiring is counted, which brings the error to 0.007 to 0.019 dB.

**The model's distortion read 60 dB below the transistors.** It held only M1's curvature, so its HD3 was
-109 to -112 dBc against a THD of -43.6 to -50.7 dBc in the thd bench. It now fits the follower's and D1's
static curves at each corner from a held DC sweep of the extracted core and carries them through the loop
by harmonic balance. Its THD lands within 0.6 to 2.6 dB of the bench, and the follower is the main source.
The third harmonic at the slow corners, set by the load cascode's room at the top of D1, still reads 9 to
11 dB low.

## Benches

**The macro's netlist did not find its analog front end.** `netlist/dultra.spice` instantiated `dultra_afe`
without including it, so every whole-circuit deck failed. It now includes its own children.

**A deck's control block does not see `.param` values.** `{vdd}` in a `let` was left unsubstituted and the
power figure failed. The decks pass such values through `.csparam`.

**The start-up run at ss_cold stopped on a coarse time step.** With a 0.25 ns step the supply ramp at ss_cold
ended in "timestep too small". The kit's p-well diode under the follower has a series resistance of about
2e-12 Ohm, which makes such ramps stiff. The start-up deck keeps a 0.1 ns step, with which every corner runs.
The other whole-circuit decks take 0.25 ns, which moved no figure by more than 0.5 ns or 0.05 mW at tt and
roughly halved their run time. The start-up runs, 10 to 20 minutes a corner, now set the length of the
sign-off run (25 minutes on 8 cores in the clean-clone CI run of revision bd493e7).

**A 100 us supply ramp was too long for a transient run.** At the start-up deck's 0.1 ns step it would
take hours of one core a corner, so it was never run. The ramp bench instead sweeps VDD upward in 2 mV DC
steps with the front end held as when READY, and reads the output level and the gain 2 mV above where
bias_ok rises. A ramp of 100 us or slower moves VDD by at most about 6 mV in the 0.3 us from bias_ok to
READY, so the front end sits at its static point, and reading it just above the trip is the worst case.

**A failing post script voids the whole run.** When `echo.py` was missing, the power figure that the deck
itself measures was lost too. Every whole-circuit bench therefore needs its post script to pass before any of
its figures count.

**CI took 39 minutes and 326 CPU-minutes.** The wake-up bench ran 14 times at 0.25 ns steps for several
microseconds, the boost-off fault reran it at every corner, and the start-up deck was the longest single
run. Each transient deck now ends once the settling it must show is shown, THD is read over 18 periods
at 256 points, the transient decks use KLU, and the boost-off fault runs one function bench at tt. The
sign-off also starts runs in the order of the rows that need them, so the sag and slow-ramp rows, the
longest runs, now come first among the project's rows. In the clean-clone CI run of revision 1e9df72 on
8 cores, the whole `.ci/run` took 1424 s of wall time and 153 CPU-minutes, the macro's spec check
1209 s and its faults check 144 s. An earlier clean-clone run of the same circuits (e9f291f) took 1240 s
and 131 CPU-minutes, every bench some 20 % faster on the same machine. The bench runs of 1e9df72 took
these times (from the file times of each run's folder, so a run that waited for a core counts its wait):

| Bench | Runs | Longest run (s) | All runs (CPU-min) |
|---|---|---|---|
| model | 4 | 458 (tt) | 26.2 |
| wakeup | 14 | 122 (tt) | 24.9 |
| startup | 4 | 304 (ff_hot) | 19.7 |
| ramp | 4 | 391 (ff_hot) | 19.3 |
| sag | 2 | 558 (ss_cold) | 17.9 |
| thd | 28 | 47 (ss_hot) | 14.7 |
| function | 4 | 196 (tt) | 12.2 |
| sleep | 4 | 111 (ss_cold) | 7.3 |
| flow | 1 | 95 | 1.6 |
| ac | 24 | 5 (tt, sample 12) | 1.5 |
| stb, noise, psrr, ron, logic | 17 | 9 (stb, ss_hot) | 1.6 |

The start-up deck then ended 1.8 us after the ramp, and with seven pre-charge cycles its last 200 ns at
ss_hot drifted 2.01 mV against the post script's 2 mV, so it now ends 2 us after the ramp, some 10 % more
time on its four runs.

**The crossings report could not read a row run at parameter values.** thd_ibias prints its worst as
"at ff_hot_hipass ibias_current=40u; 2 values from ...", which the report's row pattern rejected, so
`make crossings` failed after its runs. The report now reads the parameter values and the count, holds
them to the row's own at table, and shows them beside the figure.

**A static sweep inside the sag deck took over ten minutes.** The deck finds the switch test's trip on a
copy of the bias block, but every DC point also solved the whole macro, and every other point needed
gmin stepping. The deck now bisects ten operating points with the macro unpowered, in under a minute.
The first search read a vector that `.save` had left out, so every comparison came out false and the
trip landed at the top of the range. The deck now writes no record when the trip is at either end of
the search, and the post script then fails.
