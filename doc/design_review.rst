Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand
from the kit's models and Liberty files. A second review of the plan added the case S1. The first cut was
then read as at a design review (cases C1 to C5), its revision by one reader (V1 to V5), and the revised
core, from the specification and the design document alone, by one more (V6 to V10), and the bias_ok
detector's switch replica, from the same two documents, by another (D1 to D3). Each row gives the
failing case, its severity, the fix and the run that covers it. A run marked *not yet run* has not been
made on the current circuit. Rows written before the core was drawn give figures from schematic runs of
`signoff sim`, and the rows changed since give figures with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold a 50 uA leg slews VBP (8 pF, 0.75 V) in 120 ns against 75 ns of pre-charge, and the rest
       decays through a 1.6 us filter, so the output is still 20 mV off after several microseconds.
     - serious
     - Filters of about 200 ns including the gates they drive, each bypassed and driven by a ten-times boost
       leg during pre-charge.
     - wakeup bench (err_vbp_mv, err_vbn_mv, err_vsh_mv at release), every corner and its mismatch samples;
       run, met
   * - R2
     - With VO clamped during pre-charge, Rf pulls 0.42 mA out of IN while a 90 uA replica sources into it,
       so IN stalls near 0.2 V and the element takes 250 ns to charge.
     - serious
     - The clamps on IN, D1 and VO open at bias-on and the loop charges IN and the element through Rf.
       Nothing else drives IN.
     - wakeup bench (err_in_mv, err_vo_mv at release) at every corner; run, met
   * - R3
     - The noise budget took 4 mS for a load that has about 9 mS at its headroom, so either noise or THD failed.
     - serious
     - gm of the load counted as 2 I1 / VDSAT, and I1 raised to 1.4 mA.
     - noise bench with each device's share at ss_hot; thd bench at ss_cold; run, met
   * - R4
     - VO followed VGS1, so at ff_hot a fixed shift left the lowest OUT no room above the sink's VDSAT.
     - serious
     - The shift current comes from a replica of M1, so VO = 4/7 VGS1: 0.36 V at ff_hot, 0.39 V at tt
       and ss_hot, 0.41 V at ss_cold.
     - thd bench (cascode_vsd_min_v, sink_vds_min_v) at every corner and in the crossing runs at ff with high
       passives and at ff, 1.62 V, 85 C (make crossings); run, met
   * - R5
     - D1 carried 0.38 to 0.5 pF rather than 0.24 pF, so the margin at ff_hot fell to about 40 degrees.
     - serious
     - D1 budgeted at 0.45 pF with junction areas on every device, gm1 of 14 mS, Cf set at ff_hot.
     - stb bench (stability) at ff_hot; ac bench (bw) at ss_hot; run on the schematic, met; on the
       extracted core not yet run
   * - R6
     - Pulling the bias lines to their rails left the NMOS branches feeding the PMOS diodes on, 50 to 200 uA
       asleep.
     - serious
     - Every branch fed from VDD opens in power-down.
     - sleep bench (idd_off) at every corner; run, met
   * - R7
     - IBIAS kept sinking 50 uA from the chip's supply while asleep.
     - minor
     - IBIAS is released and clamped to VDD while EN is low, and the benches feed it from a kit PMOS mirror
       whose output leg is counted.
     - sleep bench; run, met
   * - R8
     - A free-running clock toggled the synchroniser flops while asleep, about 3.9 uA at ff.
     - minor
     - EN drives the clock gate directly and the reset synchroniser sits behind it.
     - sleep bench at ff_hot (idd_logic_ua); run, met
   * - R9
     - A 2 us run read a 45 mV tail as 19.5 mV, and nothing compared READY with the settling time.
     - serious
     - Runs end ten filter constants past release and must be flat over their last 200 ns. READY is held
       against the settling time by the row ready_after_settle.
     - wakeup bench (t_wake_ns, ready_margin_ns), every corner and its mismatch samples; run, met
   * - R10
     - EN high during the supply ramp left the flops unreset, so READY could rise with the lines at the rails.
     - serious
     - bias_ok holds the sequencer in reset until VDD and the reference current are up.
     - logic bench case with EN high from time zero, run, met; startup bench at every corner, run, met
   * - R11
     - On sleep entry a small shunt turned on before the 0.6 pF series gate fell, and an unsynchronised SEL
       edge could swap the switches without dropping READY.
     - minor
     - Break-before-make at gate level in the selector, and SEL through two flops driving one registered state.
     - logic bench SEL sweep, run, met; sleep-entry transient of the selector alone at every corner, run
       once outside CI (least gap 0.51 ns at ff_hot); a SEL change on the whole macro at the four corners
       (selchange bench, make review-runs), run, the lower series gate under 5 mV throughout; sleep entry
       on the whole macro not yet run
   * - R12
     - The gain budget left out the resistor's temperature coefficient and never ran the low-passive cold case.
     - minor
     - ss_cold takes low passives, and Rf is set from the typical ac run.
     - ac bench (zt35) at every corner and its 20 mismatch samples, run, met; the crossing run at ff,
       1.98 V, 0 C with low passives (ff_cold in doc/crossings.md), run, 60.49 dBOhm, met
   * - R13
     - A narrower series switch missed 5 Ohm at ss, 85 C, 1.62 V with its source at IN's level.
     - minor
     - About 500 um of nfet_01v8, with its 1.3 pF and its noise in the budgets.
     - ron bench at every corner, with IN at its own level; run, met
   * - R14
     - A fault that leaves Cf out may miss the 45 degree row narrowly.
     - minor
     - Each planted fault is checked to fail its row with margin where it aims.
     - signoff faults check, run, every fault caught: Cf drawn at the first cut's size fails stability
       (19.9 to 22.6 degrees against 45), the boost leg left off fails ready_after_settle, Rf drawn one
       square short fails core_zt35 (58.2 dBOhm at ss_cold), and the pre-charge count compared one cycle
       early fails the logic bench. That last fault does not reach the wake-up rows (READY 18.9 ns after
       settling at ss_cold with it, run once outside CI)
   * - S1
     - With a 100 us supply ramp at ss_cold, bias_ok tripping at 1.30 V lets READY rise while the load has
       0.03 V against its 0.2 V VDSAT.
     - serious
     - bias_ok takes its VDD threshold from replicas of the core's headroom and of the series switch,
       below 1.62 V at every corner (1.34 to 1.55 V). The revised core's output level is free of VDD (see
       C2), so the level is right wherever bias_ok rises.
     - startup bench (1 us ramp) at every corner, run, met; ramp bench (VDD swept slowly, the front end
       read where bias_ok rises) at every corner, run, slow_ramp_level and slow_ramp_gain met (see V4)
   * - C1
     - The shift current was the difference of two mirror currents, multiplied by 12 into Rf, so 5 mV of
       replica offset moved VO by 39 mV and THD failed in 3 of 6 samples at ss_hot.
     - serious
     - A V-I converter sets Ish Rf = VG - 4/7 VG from a replica of M1, a pair that forces the top of a
       resistor string to VG, and a 1:3 copy into XM5. No term is a difference of large currents.
     - thd_mismatch row, 10 samples at ss_hot (-44.2 to -42.8 dBc) and ff_hot (-45.0 to -43.6 dBc);
       run, met
   * - C2
     - THD held only where the load's second harmonic cancelled M1's, in a window of VO that moved with
       VDD, so VO followed VDD at 0.37 V/V and READY rose 216.6 ns early on a supply ramp at ff_hot.
     - serious
     - Way 1: both sides of D1 cascoded and a bleed under the input cascode, so the loop gain at 35 MHz is
       about 10 instead of 2.3 and VO is free of VDD (design notes, Core amplifier).
     - thd at every corner (-43.6 to -50.7 dBc with the extracted core) and at the six crossings; startup at every corner;
       slow_ramp_level at every corner; run, met
   * - C3
     - With both series switches open the loop crossed near 600 MHz with 40 degrees at ss_cold, and the
       revised core's higher gain took it to 17 to 20 degrees.
     - minor
     - dultra_hold puts 20 pF (a PMOS in accumulation) on IN whenever neither element is selected and
       through pre-charge.
     - stability_open row (second case of the stb bench) at every corner, 66 to 71 degrees; run, met
   * - C4
     - The reference mirror's L = 1 um mains had no VDS margin at ff_hot, against a comment that claimed
       50 mV.
     - minor
     - XRC lengthened to 19 um (0.24 V); the mains keep 35 to 80 mV, least at ff_hot, and the comment
       says so.
     - operating point of the ac bench at tt, ss_cold, ss_hot and ff_hot, outside CI; run
   * - C5
     - Comments in dultra_bias and this table's R4 contradicted the netlist on the output level.
     - minor
     - The level scheme was rewritten, with its comments and R4 taken from the operating points of the
       revised circuit.
     - operating point table in the design document; run
   * - V1
     - Way 1's lever was attempt 4, the lvt cascode on M1, which made THD worse at 1.62 V.
     - serious
     - The cascode removed M1's half of the second-order cancellation at D1 and left the load's ro in
       charge, while the loop's phase at 35 MHz got worse. Cascoding the load too, with the bleed, fixes
       both (design notes, Core amplifier).
     - thd bench at every corner; exploration sweeps of VO with the rooms logged, outside CI; run
   * - V2
     - Four times the output resistance at D1 would cost 20 to 25 degrees of margin with the first
       cut's 0.29 pF Cf.
     - serious
     - Cf is 1.8 pF, and the follower runs at 1.5 mA so its pole stays near 1 GHz; margin 55 to 61
       degrees at the four corners, 56 to 69 at the crossings.
     - stability row at every corner and at the crossings; the first cut's Cf is the planted core fault;
       run, met
   * - V3
     - Way 2 would need sigma(VO) of 4 mV to pass THD under mismatch.
     - serious
     - Way 2 was not needed. Way 1's level scheme is judged in the THD mismatch row.
     - thd_mismatch row; run, met
   * - V4
     - Way 2 could not close the slow-ramp rows.
     - serious
     - Way 1 leaves VO free of VDD, and slow_ramp_level is met at every corner. The gain where bias_ok
       rose was short by up to 1.17 dB, because the series switch's gate sees VDD and its Ron was still
       high there. bias_ok now also waits for a replica of the switch (design notes, Bias), and the gain
       error is 0.13 to 0.25 dB.
     - ramp bench at every corner, run, met; 20 mismatch samples at ss_cold outside CI, run (trip 1.523
       to 1.569 V, gain error at most 0.29 dB)
   * - V5
     - Way 2's comparator could trip on supply ripple.
     - serious
     - No comparator was built, because way 1 holds.
     - none needed
   * - V6
     - With both series switches open the loop would ring, and the new element, grounded, would pull IN
       from 0.705 V to 0.055 V while READY stayed high.
     - serious
     - A SEL change already drops READY and OE and runs pre-charge and release again; the design
       document now says so. The hold capacitor keeps the loop's margin while both switches are open.
     - stability_open row; logic bench SEL cases; the selchange bench at the four corners outside CI
       (make review-runs), run: READY back 20.7 to 21.7 ns after the output settles on the new element
   * - V7
     - The level-shift loop, a Miller-compensated pair around XMS11, had no dominant pole and 26 to 35
       degrees of margin.
     - serious
     - The string is seven units and the pair half as wide, and 5 pF on SHR makes the dominant pole: 71 to
       76 degrees at six corners.
     - Tian probe at the pair's input in an exploration copy of the bias block, outside CI, because the
       break lies inside the cell; run. No CI bench covers it
   * - V8
     - VO following VGS costs headroom at both tight ends: 21 mV at the top at ss_cold and 25 mV at the
       bottom at ff_hot.
     - minor
     - No change. THD keeps at least 3.7 dB at the four corners but only 0.8 dB at ff, 1.62 V, 85 C, short
       of the 2 dB we aim for (see the design notes on the p-well diode); the design document's argument
       was corrected.
     - thd bench rooms at every corner and in mismatch; run
   * - V9
     - READY came only 20 ns after the output settled, on tails of 100 to 200 ns.
     - minor
     - Pre-charge is six cycles and settling five (six since the core was drawn, for the start-up margin
       on the extracted core). The lines now settle before OE, and the margin is set by the settling
       window, which cannot close until one tone period after OE.
     - ready_after_settle at every corner and in 10 mismatch samples; run
   * - V10
     - The 40 MHz clock keeps running while echoes arrive, and 0.1 fF from the clock to IN makes a 30 nA
       tone that .noise cannot see.
     - minor
     - None yet. The sequencer needs the clock to sample SEL while READY is high; stopping it needs an
       asynchronous SEL detector. The layout must keep clock lines off IN.
     - not run; open for the layout
   * - D1
     - The switch replica is judged only as bias_ok rises. If VDD at the pin then falls below the trip,
       through the front end's 5.5 mA step into a source of about 12 Ohm or a sag while awake, bias_ok
       stays up down to the sink replica's fall 60 to 135 mV lower, and READY can rise or stay high with
       the series switch's Ron at 35 Ohm or more (0.6 dB or more of gain).
     - serious
     - None in this revision. The case needs the pin below the trip, that is below the specification's
       1.62 V at ss_cold, with a source impedance that the specification does not give. The fix would keep
       the switch test live with its own small hysteresis and let the sequencer hold OE and READY on it
       after the settling count, which changes the sequencer. Open, in signoff/pending.
     - not run: a slow ramp through a source impedance, with sags after READY
   * - D2
     - The 60 mV of hysteresis is not budgeted against the 5.5 mA step at pre-charge. Above about 11 Ohm of
       supply source impedance bias_ok falls, the reset removes the load, VDD recovers and bias_ok rises
       again, every 75 to 100 ns while the ramp stays in that band.
     - minor
     - None in this revision, for the reason of D1. It ends once a rising ramp leaves the band, and at
       1.62 V at ss_cold it needs more than 24 Ohm.
     - not run
   * - D3
     - The design document gave XMS11's current without Rf's value, so 72.5 uA seemed to disagree with
       VG / 7 Rf, and gave the VBP and VBN filters as 200 ns without the gates that make them so.
     - minor
     - The document now gives Rf at tt (1.29 kOhm, so 73 uA) and the gate capacitance of each filter.
     - operating-point run at the four corners (make review-runs); run
