# DULTRA

DULTRA is the receive preamplifier macro of a CMUT ultrasound probe chip, in SKY130 for a 1.62 to 1.98 V
supply and 0 to 85 C. A resistive-feedback transimpedance amplifier turns the echo current of one of two CMUT
elements into a single-ended voltage for the TGC input, at 61 dBOhm over 17.5 to 52.5 MHz. The macro sleeps
while the pulser fires, drawing only leakage, and a SystemVerilog sequencer wakes it from sleep in about 20
cycles of its 40 MHz clock once EN rises. READY tells the chip when gain and output level have settled.

The core's gain node is cascoded on both sides, and a current bleed under the input cascode lets the load
carry only a third of the input device's current, so the cascoded load fits in the room left at 1.62 V. The
loop gain at 35 MHz is about 10, which keeps THD at -45.8 dBc or better over the corners (extracted core, the CI run in Results). The bias lines are
filtered by RC sections of 100 to 200 ns, so the mirrors add almost no noise in band, and during pre-charge
each filter is bypassed and a boost leg drives its line. A level shift through Rf sets the output level to
4/7 of a replica of the input device's VGS, from resistor ratios alone, so the level does not move with VDD.
`doc/design.md` explains the circuit block by block.

## Block diagram

```
ELEM_A ──┤ dultra_sel  ├── IN ──┬── M1 (CS, lvt) ── cascode ── D1 ── follower (lvt, own deep n-well) ── VO ── dultra_oe ── OUT
ELEM_B ──┤ series+shunt│   │    │      bleed (VBP)        cascoded PMOS load (VBP, VCP)   sink (VBN)   │
              dultra_hold ─┘    └───────────────────── Rf ∥ Cf ─────────────────────── FB ───────────┘
IBIAS, EN ── dultra_bias ── VBP, VBN, VSH (filtered, bypassed and boosted in pre-charge), VCP, VCN, bias_ok
CLK, EN, SEL ── dultra_seq ── bias_on, pre, sel_a, sel_b, oe, READY
```

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| ELEM_A, ELEM_B | analog in | CMUT elements. The unselected one, and both while asleep, are grounded |
| IBIAS | analog in | 40 to 60 uA (50 uA nominal) from the chip's PMOS bias source. Clamped to VDD while asleep, so the source stops |
| CLK | in | 36 to 44 MHz (40 MHz nominal). Gated off inside the macro while asleep and while READY is high with nothing pending |
| EN | in | High wakes the macro, low puts it to sleep at once. May be high while VDD ramps. The wake-up time holds once VDD has been in range for 2 us, five time constants of the series gates' filtered supply VDDG. EN raised sooner, or held high through the ramp, gives a later READY. |
| SEL | in | Low selects ELEM_A, high ELEM_B. Synchronised, may change at any time |
| OUT | analog out | Into 3.2 pF in parallel with 310 kOhm. Pulled to VSS while not enabled |
| READY | out | High only while gain and output level are settled. Falls at once if the supply sags so far that the series switch's test fails |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of revision 1e9df72 with an empty HOME, which runs
`signoff run signoff/dultra.toml` for the macro and `signoff run signoff/dultra_core.toml` for the drawn
core alone. Wherever a bench holds the core, the core is the netlist that Magic extracts from its layout,
capacitance only. The other blocks (selector, hold capacitor, bias, output gate and the sequencer's kit
cells) are not drawn and run as schematic netlists with junction areas and estimated wire loads, and
signoff's `spec/values.csv` labels such runs "schematic" because of them. The model rows come from the
Python model, whose parameters are read from the same extracted runs. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, 0 C, low passives), ss_hot (1.62 V, 85 C, high passives) and ff_hot (1.98 V, 85 C, low
passives). The whole CI run took 1424 s of wall time on 8 cores and 153 CPU-minutes (both printed by
`.ci/run`), and the design notes give its per-bench times. The clone lay outside the project's folder,
so the sign-off's lock check had no `../shared/lock` to compare and read N/A there; `signoff lock` in
the project says LOCK PASS.

`signoff/dultra_core.toml` ends in SIGNOFF PASS: core_zt35 is met at the four corners, DRC is clean in
KLayout and Magic, LVS matches in netgen, and Rf drawn one square short is caught by core_zt35.
`signoff/dultra.toml` ends in SIGNOFF OPEN. Every row is met except psrr, the gain from VDD to OUT over
the band, which reads -9.0 to -10.1 dB over the corners against -15 dB after three recorded attempts,
and the stretch rows psrr_stretch and wakeup_stretch. Four of its five planted faults are caught: Cf drawn
at the first cut's size fails stability, the VBP boost leg left off fails function_tt, and the
pre-charge count compared one cycle early and the clock gate's enable taken from the last synchroniser
stage alone both fail the logic bench. The fifth, the series gate drivers on raw VDD, takes psrr to -1.0 to
+0.7 dB over the corners in the same run's faults check (extracted core), but the sign-off counts a
fault as caught only on a row that passes without it. Both misses
stand in `signoff/pending`, which CI prints. Only SIGNOFF PASS is signed off, so the macro is not signed
off for use: it meets every other row, the supply sag included (case D1 of the review table is closed),
but ripple on VDD at the top of the band reaches OUT only 9 to 10 dB down, so the chip's supply must be
kept quiet there until psrr is met.

`doc/datasheet.md` gives each row at every corner with the curves, and what no row covers (recovery from
a large echo, input admittance). The runs outside CI are recorded in `doc/crossings.md` (crossing
corners), `doc/clock_tolerance.md` (CLK at 36 and 44 MHz), `doc/sag_mismatch.md` (the sag in ten
mismatch samples), `doc/supply_rejection.md` (each supply path's share) and `doc/long_records.md` (the
model's long records).

| Figure | Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| Core alone, transimpedance at 35 MHz | core_zt35 | 59 to 63 dBOhm | 62.13 | ss_hot | extracted core alone | met |
| Echo transimpedance as READY rises, at tt | function_tt | 59 to 63 dBOhm | 61.32 | tt | extracted core, other blocks schematic, with the sequencer | met |
| Echo transimpedance as READY rises | function | 59 to 63 dBOhm | 61.99 | ss_hot | extracted core, other blocks schematic, with the sequencer | met |
| Transimpedance at 35 MHz | zt35 | 59 to 63 dBOhm | 62.04 | ss_hot | extracted core, other blocks schematic | met |
| Transimpedance, 20 mismatch samples at tt | zt35_mismatch | 59 to 63 dBOhm | 61.39 | tt, sample 13 | extracted core, other blocks schematic | met |
| Upper -3 dB frequency | bw | >= 52.5 MHz | 63.15 | ss_hot | extracted core, other blocks schematic | met |
| Input noise, 17.5 to 52.5 MHz | noise | <= 0.3 uA | 0.1145 | ss_hot | extracted core, other blocks schematic | met |
| Input noise, stretch | noise_stretch | <= 0.15 uA | 0.1145 | ss_hot | extracted core, other blocks schematic | met, stretch |
| Phase margin at FB | stability | >= 45 deg | 51.96 | ff_hot | extracted core, other blocks schematic | met |
| THD at 0.4 Vpp, 35 MHz | thd | <= -40 dBc | -45.82 | ff_hot | extracted core, other blocks schematic | met |
| Series switch resistance | ron | <= 5 Ohm | 3.692 | ss_cold | extracted core, other blocks schematic | met |
| Wake-up from EN | wakeup | <= 1000 ns | 509.7 | ss_cold | extracted core, other blocks schematic, with the sequencer | met |
| Wake-up, 10 mismatch samples at tt | wakeup_mismatch | <= 1000 ns | 483.5 | tt, sample 1 | extracted core, other blocks schematic, with the sequencer | met |
| READY after settling | ready_after_settle | >= 0 ns | 20.68 | ss_cold | extracted core, other blocks schematic, with the sequencer | met |
| READY after settling, 10 mismatch samples | ready_after_settle_mismatch | >= 0 ns | 20.66 | tt, sample 9 | extracted core, other blocks schematic, with the sequencer | met |
| READY after settling, VDD ramped in 1 us | startup | >= 0 ns | 20.89 | ff_hot | extracted core, other blocks schematic, with the sequencer | met |
| Wake-up, stretch | wakeup_stretch | <= 200 ns | 509.7 | ss_cold | extracted core, other blocks schematic, with the sequencer | missed, stretch, open in signoff/pending |
| Supply current asleep | idd_off | <= 10 uA | 2.621 | ff_hot | extracted core, other blocks schematic, with the sequencer | met |
| Active power at tt | power | <= 10 mW | 8.203 | tt | extracted core, other blocks schematic, with the sequencer | met |
| Model against transistors at 35 MHz | model_agreement | <= 0.5 dB | 0.03286 | ss_hot | model, from the extracted core | met |
| Earliest echo within 1 dB, pulse-echo train | model_earliest_echo | <= 1000 ns | 487.5 | ss_cold | model, from the extracted core | met |
| Sequencer bench failures, Icarus RTL and gates | logic_bench | <= 0 failures | 0 | | logic bench | met |
| Setup slack, slow corner, 5 % derate | flow_setup | >= 0 ns | 16.75 | | routed sequencer | met |
| Hold slack, fast corner, 5 % derate | flow_hold | >= 0 ns | 0.2374 | | routed sequencer | met |
| Routing violations | flow_drc | <= 0 violations | 0 | | routed sequencer | met |
| Series switch resistance while READY is high, supply sag | sag | <= 10 Ohm | 7.352 | ff_hot | extracted core, other blocks schematic, with the sequencer | met |
| READY after settling, after a supply sag | sag_ready_after_settle | >= 0 ns | 160.7 | ff_hot | extracted core, other blocks schematic, with the sequencer | met |
| Time with OE low during a supply sag | sag_oe | <= 0 ns | 0 | ss_cold | extracted core, other blocks schematic, with the sequencer | met |
| Slow ramp: output level where bias_ok rises | slow_ramp_level | <= 20 mV | 0.909 | ff_hot | extracted core, other blocks schematic | met |
| Slow ramp: transimpedance where bias_ok rises | slow_ramp_gain | <= 0.5 dB | 0.1083 | ff_hot | extracted core, other blocks schematic | met |
| THD, 10 mismatch samples at ss_hot and ff_hot | thd_mismatch | <= -40 dBc | -45.25 | ff_hot, sample 4 | extracted core, other blocks schematic | met |
| Phase margin, both series switches open | stability_open | >= 45 deg | 57.99 | ss_hot | extracted core, other blocks schematic | met |
| THD with IBIAS at 40 and 60 uA | thd_ibias | <= -40 dBc | -42.96 | ff_hot with IBIAS at 40 uA | extracted core, other blocks schematic | met |
| Gain from VDD to OUT, worst over the band | psrr | <= -15 dB | -8.972 | ss_hot | extracted core, other blocks schematic | missed, open in signoff/pending |
| Gain from VDD to OUT, stretch | psrr_stretch | <= -25 dB | -8.972 | ss_hot | extracted core, other blocks schematic | missed, stretch, open in signoff/pending |

## Use

Two commands do everything on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, synthesises the sequencer into a netlist of kit cells, draws the core, runs every bench once at the typical corner and prints the figures |
| `make check` | Runs the unit tests, then `signoff run` on every configuration in `signoff/`: the macro's specification (`signoff/dultra.toml`) and the drawn core alone with its DRC and LVS (`signoff/dultra_core.toml`) |

The project needs these tools on the PATH: `signoff` (the sign-off command, which runs the benches at every
corner and judges each figure against the specification), ngspice, Yosys with `read_slang`, Icarus Verilog,
OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Magic, Netgen and KLayout (which `signoff` runs for
DRC, LVS and extraction), and the SKY130 kit in `$PDK_ROOT`. Python 3 takes numpy, scipy, matplotlib, pytest and
the klayout module from `requirements.txt`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in
`signoff/pending`, which CI prints.

Longer runs are make targets outside CI, each recording its results in `doc/`:

| Command | What it does |
|---|---|
| `make crossings` | Each block's shortest benches once at the six crossing corners (slow and cold, fast and hot at low supply, passives against transistors), written to `doc/crossings.md` |
| `make records` | The model's long records at the four corners: THD against output amplitude and frequency, and a long pulse-echo train with an echo at every depth, written to `doc/long_records.md` |
| `make fault-echo` | The model's earliest echo on the tree and on a copy with the boost-off fault, added to `doc/long_records.md` |
| `make review-runs` | The operating point at the four corners and a change of SEL while READY is high, cited by `doc/design.md` and the review table |
| `make psrr-paths` | Each supply path's share of the gain from VDD to OUT at the four corners, on the drawn core and on a schematic core with the follower's drain split, written to `build/psrr/paths.txt` and cited by `doc/supply_rejection.md` |
| `make clock-tolerance` | The wake-up bench at the four corners with CLK at 36 and 44 MHz, written to `doc/clock_tolerance.md` |
| `make sag-mismatch` | The sag bench at ss_cold in 10 mismatch samples, written to `doc/sag_mismatch.md` |
| `make datasheet-benches` | Recovery from an echo ten times too large and the input admittance, at tt |
| `make datasheet RUN_NAME="..."` | `doc/datasheet.md` and its plots from a sign-off run folder, the datasheet benches and the model's records |

A supply that ramps in 100 us or more is checked by the ramp bench: it sweeps VDD slowly with the front end
held as when READY, and reads the output level and the gain where bias_ok rises against their values at the
corner's supply (the project's rows slow_ramp_level and slow_ramp_gain).

## Repository

| Path | Contents |
|---|---|
| `netlist/` | One hand-written SPICE subcircuit a block: `dultra_sel`, `dultra_hold`, `dultra_core`, `dultra_bias`, `dultra_oe`, the front end `dultra_afe` and the macro `dultra` |
| `layout/` | `dultra_core.py`, which draws the core amplifier from the kit's layers with klayout.db |
| `rtl/` | The sequencer `dultra_seq.sv` |
| `benches/` | ngspice decks, one a bench, with the shared harness (supply, elements, bias source and load), CMUT and driver models in `benches/lib/` and the Python measurements in `benches/post/` |
| `model/` | The behavioural model in Python, which takes its parameters from block runs at the same corner and runs a duty-cycled pulse-echo train |
| `tb/` | The sequencer's Icarus testbench and its reference model |
| `flow/` | The sequencer's run through the stock OpenROAD flow |
| `scripts/` | Synthesis, the gate-netlist converter, the flow report, the crossings and records reports, the datasheet generator and the layout picture |
| `signoff/` | The two sign-off configurations, their locked limits and the open items; in subfolders, the configurations of the runs outside CI (crossing corners, datasheet benches, long records, review runs, supply paths, clock tolerance and sag mismatch) |
| `doc/` | The datasheet with its plots, how the macro works, the design review table, the design notes, the supply rejection study, the crossing-corner, clock-tolerance and sag-mismatch results, the model's long records and the core's layout picture (made by `scripts/layout_png.py`) |
| `tests/` | Unit tests of the measurements and scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
