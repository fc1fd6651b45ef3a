# DULTRA

DULTRA is the receive preamplifier macro of a CMUT ultrasound probe chip, in SKY130 for a 1.62 to 1.98 V
supply and 0 to 85 C. A resistive-feedback transimpedance amplifier turns the echo current of one of two CMUT
elements into a single-ended voltage for the TGC input, at 61 dBOhm over 17.5 to 52.5 MHz. The macro sleeps
while the pulser fires, drawing only leakage, and a SystemVerilog sequencer wakes it in a few 40 MHz cycles
once EN rises. READY tells the chip when gain and output level have settled.

The core's gain node is cascoded on both sides, and a current bleed under the input cascode lets the load
carry only a third of the input device's current, so the cascoded load fits in the room left at 1.62 V. The
loop gain at 35 MHz is about 10, which keeps THD at -43.7 dBc or better over the corners. The bias lines are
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
| IBIAS | analog in | 50 uA from the chip's PMOS bias source. Clamped to VDD while asleep, so the source stops |
| CLK | in | 40 MHz, gated off while asleep |
| EN | in | High wakes the macro, low puts it to sleep at once. May be high while VDD ramps |
| SEL | in | Low selects ELEM_A, high ELEM_B. Synchronised, may change at any time |
| OUT | analog out | Into 3.2 pF in parallel with 310 kOhm. Pulled to VSS while not enabled |
| READY | out | High only while gain and output level are settled |

## Results

Every figure below comes from one `signoff run signoff/dultra.toml`, made by `.ci/run` on a clean clone of
revision bd493e7, on the schematic netlists with junction areas and estimated wire loads (no layout is drawn
yet), or from the Python model where the source says so. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V,
0 C, low passives), ss_hot (1.62 V, 85 C, high passives) and ff_hot (1.98 V, 85 C, low passives). The
whole run took 25 minutes on 8 cores, most of it in the start-up bench (up to 20 minutes a corner).

The start-up row is missed at ff_hot, and the project's two slow-ramp rows are missed (the level at every
corner, the gain at all but ss_cold). The output level follows VDD at about 0.37 V/V, so READY can rise
while a supply ramp still moves it. These rows stand open in `signoff/pending`, together with the layout, the
planted faults and the crossing corners, which are not built or run yet. The wake-up stretch of 200 ns is
missed (284 ns) and listed in `signoff/pending`, and the noise stretch of 0.15 uA is met.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Echo transimpedance as READY rises, typical | 59 to 63 dBOhm | 60.98 |  |  |  | schematic, whole macro with the sequencer |
| Echo transimpedance as READY rises | 59 to 63 dBOhm | 60.98 | 59.61 | 61.89 | 60.04 | schematic, whole macro with the sequencer |
| Transimpedance at 35 MHz | 59 to 63 dBOhm | 61.00 | 59.63 | 61.96 | 60.05 | schematic |
| Upper -3 dB frequency | >= 52.5 MHz | 108.6 | 123.4 | 86.8 | 120.5 | schematic |
| Input noise, 17.5 to 52.5 MHz | <= 0.3 uA rms (stretch 0.15) | 0.104 | 0.103 | 0.122 | 0.116 | schematic, .noise |
| Phase margin at FB | >= 45 deg | 76.4 | 74.5 | 79.7 | 74.0 | schematic |
| THD at 0.4 Vpp, 35 MHz | <= -40 dBc | -44.6 | -50.6 | -42.5 | -49.0 | schematic |
| Series switch resistance | <= 5 Ohm | 1.09 | 4.41 | 2.99 | 0.77 | schematic |
| Wake-up from EN | <= 1000 ns (stretch 200) | 284 | 284 | 284 | 284 | schematic, whole macro with the sequencer |
| READY after settling | >= 0 ns | 21.4 | 21.1 | 21.3 | 21.3 | schematic, whole macro with the sequencer |
| READY after settling, VDD ramped in 1 us | >= 0 ns | 21.1 | 21.1 | 21.5 | -216.6 | schematic, whole macro with the sequencer |
| Slow ramp: output level where bias_ok rises, off its final value | <= 20 mV (project row) | 107.1 | 27.6 | 48.9 | 192.7 | schematic, front end held as when READY |
| Slow ramp: transimpedance where bias_ok rises, off its final value | <= 0.5 dB (project row) | 0.75 | 0.48 | 0.63 | 1.31 | schematic, front end held as when READY |
| Supply current asleep | <= 10 uA | 0.39 | 0.26 | 0.28 | 2.43 | schematic, whole macro with the sequencer |
| Active power | <= 10 mW at tt | 6.00 |  |  |  | schematic, whole macro with the sequencer |
| Model against transistors at 35 MHz | <= 0.5 dB | 0.009 | 0.008 | 0.004 | 0.011 | model |
| Earliest echo within 1 dB, pulse-echo train | <= 1000 ns | 262.5 | 267.5 | 267.5 | 277.5 | model |
| Transimpedance, 20 mismatch samples at tt | 59 to 63 dBOhm | 60.74 to 61.15 | | | | schematic |
| Wake-up, 10 mismatch samples at tt | <= 1000 ns | 283.5 to 284.1 | | | | schematic, whole macro with the sequencer |
| READY after settling, 10 mismatch samples | >= 0 ns | 21.0 to 21.5 | | | | schematic, whole macro with the sequencer |
| Sequencer bench failures (Icarus, RTL and gate netlist) | 0 | 0 | | | | logic bench |
| Setup slack, slow corner, 5 % derate | >= 0 ns | 16.73 | | | | routed sequencer |
| Hold slack, fast corner, 5 % derate | >= 0 ns | 0.25 | | | | routed sequencer |
| Routing violations | 0 | 0 | | | | routed sequencer |

## Use

Two commands do everything on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, synthesises the sequencer into a netlist of kit cells, runs every bench once at the typical corner and prints the figures |
| `make check` | Runs the unit tests, then `signoff run` on every configuration in `signoff/` |

The project needs these tools on the PATH: `signoff` (the sign-off command, which runs the benches at every
corner and judges each figure against the specification), ngspice, Yosys with `read_slang`, Icarus Verilog,
OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, and the SKY130 kit in `$PDK_ROOT`. Python 3 takes
numpy, scipy and pytest from `requirements.txt`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in
`signoff/pending`, which CI prints.

`make crossings` runs each block's shortest benches once at the six crossing corners (slow and cold, fast
and hot at low supply, passives against transistors), outside CI, and writes `doc/crossings.md`.

A supply that ramps in 100 us or more is checked by the ramp bench: it sweeps VDD slowly with the front end
held as when READY, and reads the output level and the gain where bias_ok rises against their values at the
corner's supply (the project's rows slow_ramp_level and slow_ramp_gain).

## Repository

| Path | Contents |
|---|---|
| `netlist/` | One hand-written SPICE subcircuit a block: `dultra_sel`, `dultra_hold`, `dultra_core`, `dultra_bias`, `dultra_oe`, the front end `dultra_afe` and the macro `dultra` |
| `rtl/` | The sequencer `dultra_seq.sv` |
| `benches/` | ngspice decks, one a bench, with the shared CMUT and driver models in `benches/lib/` and the Python measurements in `benches/post/` |
| `model/` | The behavioural model in Python, which takes its parameters from block runs at the same corner and runs a duty-cycled pulse-echo train |
| `tb/` | The sequencer's Icarus testbench and its reference model |
| `flow/` | The sequencer's run through the stock OpenROAD flow |
| `scripts/` | Synthesis, the gate-netlist converter, the flow report and the crossings report |
| `signoff/` | The sign-off configuration, the locked limits, the open items and the crossing corners |
| `doc/` | How the macro works, the design review table, the design notes and the crossing-corner results |
| `tests/` | Unit tests of the measurements and scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
