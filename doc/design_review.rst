Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand
from the kit's models and Liberty files. A second review of the plan added the case S1. The first cut was
then read as at a design review (cases C1 to C5), its revision by one reader (V1 to V5), and the revised
core, from the specification and the design document alone, by one more (V6 to V10), and the bias_ok
detector's switch replica, from the same two documents, by another (D1 to D3). The revision after
sign-off (a quiet supply, the supply sag, the clock and bias tolerances) was reviewed as a plan (B1, B2
and A1 to A10), and its changes to the bias lines, the switch gate and the sequencer, from the
specification and the design document alone, by one more reader (E1 to E10). Each row gives the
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
     - 2352 um of nfet_01v8 in 336 fingers of 7 um, with about 3.5 pF of gate (overlap included), about
       1.3 pF on IN, and its noise in the budgets.
     - ron bench at every corner, with IN at its own level, and the crossing runs (make crossings); run, met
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
     - The clock gate closes while READY is high and nothing is pending, and SEL's pin and synchroniser
       stages reopen it (case A4). The layout must still keep clock lines off IN.
     - logic bench (rtl and gates), which fails on any gated clock edge while READY is steady or EN is
       low; run, met
   * - D1
     - The switch replica is judged only as bias_ok rises. If VDD at the pin then falls below the trip,
       through the front end's 5.5 mA step into a source of about 12 Ohm or a sag while awake, bias_ok
       stays up down to the sink replica's fall 60 to 135 mV lower, and READY can rise or stay high with
       the series switch's Ron at 35 Ohm or more (0.6 dB or more of gain).
     - serious
     - The switch test stays live as SW_OK, with 1 uA of hysteresis on its 24 uA, and its replica's gate
       on the switch's own filtered supply. SW_OK drops READY at once and READY returns after eight
       counted cycles with SW_OK high, while OE stays high.
     - sag bench (rows sag, sag_ready_after_settle, sag_oe) at ss_cold and ff_hot in CI: at most 6.8 and
       7.4 Ohm while READY is high, OE never low; also at 44 MHz at both corners (make clock-tolerance)
       and in 10 mismatch samples at ss_cold (make sag-mismatch, 6.0 to 8.5 Ohm); run, met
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
   * - B1
     - VDD reaches OUT at −2.4 dB at 35 MHz, mostly through the 2352 um series switch's gate, driven from
       VDD, which couples about 3.5 pF onto IN.
     - serious
     - The last stage of each gate driver on VDDG (10 kOhm, 40 pF, bypassed while PRE); VBP's capacitance
       mostly to VDD; VCN and VCP filtered and bypassed while PRE; rows psrr (at most −15 dB over the
       band) and psrr_stretch (−25 dB).
     - psrr bench at every corner in CI, make psrr-paths (each path's phasor share at the four corners),
       and the fault sel_gate_raw_vdd, caught by psrr; run, missed: −9.0 to −10.1 dB over the band,
       open in signoff/pending with its three attempts
   * - B2
     - The selector's comment gave a 1.5 pF gate and its edge times, and row R13 about 500 um for the
       series switch.
     - minor
     - The comment gives about 3.5 pF for 2352 um and which way the switch moves fast, and R13 gives the
       width and gate.
     - the texts; no run needed
   * - A1
     - A psrr row of −20 dB over the band cannot be met by the listed fixes: VBP, VBN and VSH were not
       addressed, and even ideal lines leave about −18 dB at 52.5 MHz.
     - serious
     - Each path measured as a phasor over the band at every corner, and what carries VDD onto the lines
       found and fixed in order of size; the row set at −15 dB, with −25 dB as stretch.
     - make psrr-paths at the four corners (revision f553d3a), written up in the supply rejection
       document; run. What is left sits in the drawn core
   * - A2
     - A 12 dB lower range starves the follower, and 10 mW allows only about −38.5 dBc at ff_hot.
     - serious
     - The near range is 6 dB lower, with the sink budgeted as the follower plus every shift current.
     - marked for the near-field range, the next issue; not run
   * - A3
     - The range switch has far less overdrive than assumed, so the step fails at ss_cold and fs.
     - serious
     - An equal lvt switch in series with every Rf unit at IN's end, the main one always on.
     - marked for the near-field range, the next issue; not run
   * - A4
     - With the clock stopped while READY, a SEL change can be lost, and a short SEL pulse can leave a
       stale synchroniser stage.
     - serious
     - The clock gate stays open until the pin and every synchroniser stage match the registered element.
     - logic bench cases with the clock stopped (SEL held, pulsed for half and for 1.5 cycles at 20 phases
       of the clock, each followed by EN and a second SEL change), rtl and gates, and the fault
       seq_enable_last_stage, caught by the logic bench; run, met
   * - A5
     - A range change cannot settle within 150 ns if legs of XM5 are switched.
     - serious
     - An extra leg that runs in both ranges, its current steered by a pair that keeps its drain still.
     - marked for the near-field range, the next issue; not run
   * - A6
     - The near-range noise estimate left out the admittance at IN.
     - minor
     - Budget with the admittance at IN.
     - marked for the near-field range, the next issue; not run
   * - A7
     - After a sag the switch's gate recovers in about 190 ns at ss_cold while the replica sees VDD at
       once, so READY can rise early, and the clock's restart list left out the switch test.
     - minor
     - The replica takes its gate from VDDG, and a failing switch test drops READY, which reopens the clock
       gate.
     - sag bench at ss_cold and ff_hot in CI and at 44 MHz, and make sag-mismatch at ss_cold in 10
       samples (results in the sag mismatch record); run
   * - A8
     - A range switch fed from VDDG droops it by about 70 mV.
     - minor
     - The range switches get their own gate supply or driver.
     - marked for the near-field range, the next issue; not run
   * - A9
     - A switch at D1 does not conduct at ss_cold, so the compensation capacitor must be switched at its
       VSS plate.
     - minor
     - The VSS-plate switch, with its floating plate counted.
     - marked for the near-field range, the next issue; not run
   * - A10
     - CI time was not budgeted against the 30 minutes.
     - minor
     - Faults aimed at the shortest bench that catches them (boost-off on one function run at tt), runs
       that end once the settling they show is shown, THD on 18 periods, KLU in the transient decks.
     - CI, which prints its wall and CPU time: 1424 s and 153 CPU-minutes on 8 cores in the clean-clone
       run of 1e9df72, with the per-bench times in the design notes; run, met
   * - E1
     - The document read as if the clock gate were open while EN is low, since bias_ok is then low.
     - serious
     - None needed in the circuit, because EN is a factor of the enable. The document now says so.
     - logic bench, which fails on any gated clock edge while EN is low; sleep bench (idd_off with the clock
       running) at every corner; run, met
   * - E2
     - The eight settling cycles rested on one run, with no result for eight cycles.
     - serious
     - make clock-tolerance at the four corners with CLK at 36 and 44 MHz found 3.2 ns of margin at ss_cold
       and 44 MHz, with IN 0.3 V short at release, so pre-charge is now seven cycles.
     - make clock-tolerance (clock tolerance record) and the selchange runs of make review-runs; run.
       IBIAS at 40 and 60 uA and mismatch at 44 MHz not run
   * - E3
     - The sink's current now follows the replica's VGS over seven units of Rf, so it moves with
       temperature and the resistor corner, and no figure showed the spread.
     - moderate
     - None in the circuit. The operating points are rerun on the present netlists.
     - op bench at the four corners (make review-runs): follower current 1.54 to 2.16 mA; row thd_ibias at
       ss_cold and ff_hot with IBIAS at 40 and 60 uA in CI; run. The crossings with res_high_po at its
       ends not run
   * - E4
     - The line errors at the end of pre-charge were not stated, and VSH could start the settling count
       with more error than the count removes.
     - moderate
     - Seven pre-charge cycles (see E2).
     - wakeup bench (err_vbp_mv, err_vbn_mv, err_vsh_mv, err_in_mv, err_vo_mv at release) at every corner
       and in the clock tolerance runs; run
   * - E5
     - Only the 20 ns delay on bias_ok's fall keeps the dip at the start of pre-charge from resetting the
       sequencer, and neither the dip's length nor the delay's spread is shown.
     - moderate
     - None in this revision.
     - wakeup, start-up and function benches at every corner, where a reset would restart the wake-up and
       miss its row; the dip itself and IBIAS at 40 uA not run
   * - E6
     - A fast VDD step within the supply range can fail SW_OK while the real switch is no worse, because
       the references follow VDD at once and the gates follow VDDG through 400 ns.
     - moderate
     - None in this revision.
     - not run: a supply-step bench with READY high at ss_cold and ff_hot
   * - E7
     - After a sag no pre-charge runs, and nothing showed that gain and level have settled when READY
       returns.
     - moderate
     - None needed: the row sag_ready_after_settle reads READY's return against the output's settling.
     - sag bench at ss_cold and ff_hot in CI and at 44 MHz (1 us sags); run, met. Sags of 10 and 100 us
       not run
   * - E8
     - SW_OK drives asynchronous resets from an analog comparator, so a runt pulse could drop READY
       without clearing the count.
     - moderate
     - None in this revision.
     - not run: a transistor run of READY's flop and the count with SW_OK pulsed low for 50 ps to 2 ns
   * - E9
     - Capacitance around the VDDG filter may give back part of its rejection, and the wells of the PMOS
       on VDDG are not stated.
     - minor
     - None needed. The last stages' and the bypass's wells are on VDD, so in a deep sag VDDG is clamped
       about a diode above VDD.
     - make psrr-paths, whose gate share includes the drivers, the bypass and their junctions: −38.9 to
       −42.9 dB worst over the band, some 30 dB under the whole gain; sag bench at ff_hot, a 0.67 V sag;
       run
   * - E10
     - The clock gate's enable comes from asynchronous signals, so its latch could pass a runt edge, which
       an RTL bench cannot show.
     - minor
     - None in this revision.
     - not run: a transistor run of the gate and the SEL synchroniser with the SEL edge stepped across CLK
   * - P1
     - EN raised 100 ns after a 20 ns supply ramp misses the 1 us wake-up: bias_ok waits for VDDG.
     - minor
     - Documents ask for VDD in range 2 us first.
     - not run: no bench raises EN soon after a ramp
