# Supply rejection

DULTRA shares the chip's supply with the bias source, the control drivers and the sequencer's clock, so
ripple on VDD reaches OUT through every device that hangs from it. The psrr bench puts 1 V of AC on VDD,
on the bias source's supply and on the control drivers' supply together, with the front end static as
when READY, and reads the gain from VDD to OUT. The project's rows take its worst value over the band,
17.5 to 52.5 MHz, as `psrr_worst_db`:

| Row | Bound | Corners |
|---|---|---|
| psrr | at most −15 dB | every corner |
| psrr_stretch | at most −25 dB, printed and gating nothing | every corner |

The worst point is always the top of the band. Every path ends as a small current or voltage at IN, N1
or D1, and the loop passes that on with its noise gain, about 12 at 35 MHz and 16 at 52.5 MHz, because
the element's 45 pF makes IN's impedance fall with frequency. A few mV per volt at IN is therefore enough
to matter.

## Measuring the paths

The paths bench (`benches/psrr_paths.sp`) is the psrr circuit with a capacitor from each path's node that
stays negligible until it is altered to 1 F. An NMOS gate line and the closed series switch's gate are
then held to VSS, and a PMOS gate line is held to VDD, because an ideal line would follow VDD exactly.
The bench takes the whole gain first, then each path in turn as the whole gain less the gain with that
path held, and prints it in dB and degrees at 17.5, 35 and 52.5 MHz with its worst over the band. The
shares are phasors and add as such, so two shares of −20 dB can make −14 dB or nearly nothing. A last
run holds everything at once and shows what is left.

The follower's drain has no node of its own in the drawn core, where it is VDD. `make psrr-paths`
therefore also builds a schematic core with XM3's drain on a node VDDF, tied to VDD through 1 mOhm, and
runs the same bench on it, which is where the follower's row in the tables below comes from. That core
lacks the drawn core's wiring, and its whole gain reads 1.5 to 3 dB lower.

```
make psrr-paths            # eight runs, figures in build/psrr/paths.txt
```

## Before and after

The gain from VDD to OUT, worst over the band, from `make psrr-paths` with the core extracted
(capacitance only) and the other blocks as schematics:

| Corner | Before (9acb17e) | After (f553d3a) |
|---|---|---|
| tt | −7.6 dB | −10.0 dB |
| ss_cold | −7.4 dB | −10.1 dB |
| ss_hot | −6.6 dB | −9.0 dB |
| ff_hot | −7.4 dB | −9.8 dB |

At 35 MHz the gain is now −12.8 to −14.1 dB over the corners, against −10.4 to −12.0 dB before. The row
psrr is still missed at every corner, by 4.9 to 6.0 dB.

### What was changed

Every change is in `dultra_bias`, so the core and its layout are as they were.

| Line | Before | After | Share at 52.5 MHz, tt |
|---|---|---|---|
| VBP | 12 kOhm, 10 pF to VDD | 5.4 kOhm, 30 pF to VDD, the same 200 ns | −12.3 to −19.2 dB |
| VCN | the replica's own node, 2 pF to VSS | 20 kOhm from the replica, 6 pF to VSS, bypassed while PRE | −24.5 to −61.2 dB |
| VCP | the diode's own node | 20 kOhm from the diode, 5 pF to VDD, bypassed while PRE | −25.7 to −42.7 dB |

VBP was the largest share. Its ripple against VDD was about 13 mV/V and flat over the band, which is a
capacitive divider rather than a filter that lets ripple through. The bleed's 1520 um of gate-drain
overlap pull the line toward N1, which does not follow VDD, and the load and the bleed (about 25 mS
together) turn the line's error into current at N1 and D1. With 30 pF to VDD in place of 10 pF its share
fell by about 7 dB. A 40 pF capacitor took it 2 dB further, but the pre-charge boost could then not pull
the line down in time at ss_cold, and READY rose 10 ns before the output had settled.

VCN was made by XMA1, a PMOS mirror of PBR, into the replica. PBR itself lags VDD by 25 to 35 mV/V in the
band, so the replica's level moved by about 90 mV/V. The line now sits behind a 120 ns filter to VSS, which takes the
share down by some 30 dB. VCP's diode had no filter, and D1's swing and the load cascode's gate both
reach it. Its filter returns to VDD, as it is a PMOS line.

VSH was tried with 10 kOhm and 10 pF, the same 100 ns, which took its share from −33 to −39 dB. The
V-I converter must pull the line's capacitor down from VDD during pre-charge, and with twice the
capacitor VSH was still 0.4 V high when pre-charge ended at ss_cold, so READY rose 209 ns before the
output had settled. VSH's share is small, so the filter stayed at 20 kOhm and 5 pF.

A larger VBP capacitor buys little more. With 80 pF and 2.2 kOhm the worst value at tt went from −10.6 dB
with 40 pF to −11.0 dB (schematic edit of the extracted netlist at tt), for twice the area, so it was not kept.

### What is left

With the gate and every line held (the drawn core's follower drain cannot be), the gain is still
−11.8 dB at tt and −10.1 dB at ss_hot, so what stops the row is now inside the core. We looked at it on the extracted core at tt with devices added to or
removed from the netlist by hand, none of them drawn:

| Change to the extracted core at tt | Worst over the band |
|---|---|
| none (7eabaeb) | −10.6 dB |
| PMOS cascode under the bleed, gate on VCP, 800 um by 0.25 um | −11.7 dB |
| PMOS cascode under XM5, gate on VCP | −10.9 dB |
| NMOS cascode over the follower, gate on an ideal 1.2 V | −11.6 dB |
| all three cascodes | −13.7 dB |
| N1's wiring to VDD (0.24 pF) and to VBP (65 fF) removed | −12.8 dB |
| all three cascodes and N1's wiring removed | −17.5 dB |

The bleed is the largest part. Its current follows VDD through its output conductance (about 0.11 mS at
a VSD of 1.54 V) and through the wiring of its drain columns, which sit between source columns on VDD
along the whole row. Swapping the order of the metal2 bands in the bleed and load row left N1's
extracted capacitance to VDD at 0.244 pF, so it comes from the interleaved columns rather than from N1's
rail. A cascode alone moves little, because its own drain and gate-drain capacitance sit on N1 again and
its gate line follows VDD. Only the three cascodes together with most of N1's wiring capacitance gone
reach the row, and each of them changes the drawn core. The follower's cascode also needs a quiet line
referred to VSS, with room for it at 1.62 V (its gate near 1.2 V with VO near 0.4 V).

## Per-path figures

Each cell gives the share before (9acb17e) and after (f553d3a), in dB and degrees. Figures from
`make psrr-paths`, extracted core except for the follower's drain and the last row, which come from the
split schematic core.

### tt

| Path | 17.5 MHz | 35 MHz | 52.5 MHz | Worst |
|---|---|---|---|---|
| Whole gain | −18.2 → −19.2 | −11.7 → −13.9 | −7.6 → −10.0 | −7.6 → −10.0 |
| Series switch gate | −40.8 ∠160° → −40.8 ∠160° | −45.2 ∠129° → −44.2 ∠133° | −50.9 ∠12° → −50.7 ∠62° | −40.8 → −40.8 |
| VBP | −19.8 ∠63° → −25.6 ∠59° | −15.0 ∠48° → −21.4 ∠41° | −12.3 ∠36° → −19.2 ∠30° | −12.3 → −19.2 |
| VBN | −72.9 ∠37° → −73.9 ∠44° | −55.8 ∠29° → −59.1 ∠33° | −45.9 ∠17° → −49.7 ∠26° | −45.9 → −49.7 |
| VSH | −31.7 ∠168° → −31.8 ∠169° | −32.5 ∠147° → −32.6 ∠149° | −33.3 ∠131° → −33.4 ∠133° | −31.7 → −31.8 |
| VCN | −28.5 ∠−105° → −53.3 ∠−153° | −24.4 ∠−148° → −54.5 ∠−167° | −24.5 ∠−169° → −61.2 ∠−128° | −24.3 → −52.9 |
| VCP | −40.4 ∠137° → −50.2 ∠69° | −30.8 ∠112° → −45.4 ∠55° | −25.7 ∠96° → −42.7 ∠46° | −25.7 → −42.7 |
| Follower's drain (split core) | −43.2 ∠140° → −43.7 ∠140° | −32.7 ∠131° → −33.2 ∠132° | −26.9 ∠123° → −27.3 ∠125° | −26.9 → −27.3 |
| Left with the gate and the lines held | −24.6 → −24.6 | −16.9 → −17.0 | −11.8 → −11.8 | −11.8 → −11.8 |
| Whole gain, split schematic core | −20.4 → −20.6 | −14.0 → −15.8 | −9.9 → −12.3 | −9.9 → −12.3 |

### ss_cold

| Path | 17.5 MHz | 35 MHz | 52.5 MHz | Worst |
|---|---|---|---|---|
| Whole gain | −18.9 → −19.4 | −12.0 → −14.1 | −7.4 → −10.1 | −7.4 → −10.1 |
| Series switch gate | −40.5 ∠163° → −40.5 ∠163° | −44.1 ∠133° → −43.4 ∠138° | −50.0 ∠30° → −49.7 ∠78° | −40.5 → −40.5 |
| VBP | −20.2 ∠64° → −25.4 ∠59° | −15.1 ∠53° → −21.2 ∠44° | −11.9 ∠43° → −18.7 ∠35° | −11.9 → −18.7 |
| VBN | −75.7 ∠42° → −75.2 ∠50° | −56.6 ∠42° → −60.1 ∠41° | −45.5 ∠30° → −50.0 ∠36° | −45.5 → −50.0 |
| VSH | −30.7 ∠174° → −30.8 ∠175° | −31.1 ∠155° → −31.3 ∠156° | −31.5 ∠140° → −31.7 ∠142° | −30.7 → −30.8 |
| VCN | −27.5 ∠−99° → −50.0 ∠−153° | −22.6 ∠−141° → −50.4 ∠−171° | −22.1 ∠−164° → −56.5 ∠−164° | −22.1 → −49.3 |
| VCP | −38.0 ∠133° → −48.7 ∠70° | −28.6 ∠110° → −43.8 ∠57° | −23.4 ∠96° → −40.8 ∠49° | −23.4 → −40.8 |
| Follower's drain (split core) | −45.0 ∠143° → −45.5 ∠142° | −34.2 ∠136° → −34.7 ∠137° | −27.9 ∠129° → −28.5 ∠131° | −27.9 → −28.5 |
| Left with the gate and the lines held | −25.0 → −25.0 | −17.5 → −17.5 | −12.1 → −12.1 | −12.1 → −12.1 |
| Whole gain, split schematic core | −20.9 → −20.8 | −14.2 → −16.0 | −9.6 → −12.2 | −9.6 → −12.2 |

### ss_hot

| Path | 17.5 MHz | 35 MHz | 52.5 MHz | Worst |
|---|---|---|---|---|
| Whole gain | −17.0 → −18.2 | −10.4 → −12.8 | −6.6 → −9.0 | −6.6 → −9.0 |
| Series switch gate | −43.1 ∠154° → −43.0 ∠154° | −51.0 ∠100° → −48.8 ∠113° | −44.8 ∠−33° → −48.3 ∠−8° | −43.1 → −43.0 |
| VBP | −19.3 ∠59° → −25.3 ∠54° | −14.7 ∠40° → −21.5 ∠33° | −12.5 ∠26° → −19.7 ∠20° | −12.5 → −19.7 |
| VBN | −70.8 ∠35° → −72.2 ∠40° | −53.9 ∠19° → −57.1 ∠24° | −44.7 ∠4° → −48.0 ∠14° | −44.7 → −48.0 |
| VSH | −32.9 ∠162° → −33.0 ∠163° | −34.1 ∠139° → −34.1 ∠140° | −35.3 ∠121° → −35.3 ∠124° | −32.9 → −33.0 |
| VCN | −27.0 ∠−119° → −53.1 ∠−159° | −24.2 ∠−162° → −54.9 ∠−170° | −25.1 ∠179° → −59.3 ∠−124° | −24.2 → −52.8 |
| VCP | −38.4 ∠126° → −49.8 ∠64° | −29.4 ∠101° → −45.4 ∠47° | −24.7 ∠85° → −43.0 ∠37° | −24.7 → −43.0 |
| Follower's drain (split core) | −41.6 ∠139° → −42.1 ∠140° | −31.4 ∠125° → −31.8 ∠127° | −26.0 ∠115° → −26.3 ∠117° | −26.0 → −26.3 |
| Left with the gate and the lines held | −22.7 → −22.7 | −15.0 → −15.0 | −10.1 → −10.1 | −10.1 → −10.1 |
| Whole gain, split schematic core | −19.1 → −19.7 | −12.6 → −14.7 | −8.8 → −11.2 | −8.8 → −11.2 |

### ff_hot

| Path | 17.5 MHz | 35 MHz | 52.5 MHz | Worst |
|---|---|---|---|---|
| Whole gain | −18.6 → −19.6 | −12.0 → −14.0 | −7.4 → −9.8 | −7.4 → −9.8 |
| Series switch gate | −39.0 ∠164° → −39.0 ∠164° | −41.8 ∠141° → −41.2 ∠143° | −50.5 ∠83° → −46.6 ∠103° | −39.0 → −39.0 |
| VBP | −20.0 ∠65° → −25.6 ∠61° | −14.9 ∠51° → −21.2 ∠46° | −11.8 ∠41° → −18.6 ∠35° | −11.8 → −18.6 |
| VBN | −72.0 ∠34° → −72.7 ∠42° | −54.6 ∠33° → −57.7 ∠36° | −44.0 ∠24° → −47.8 ∠32° | −44.0 → −47.8 |
| VSH | −32.4 ∠172° → −32.5 ∠173° | −32.9 ∠152° → −33.0 ∠154° | −33.3 ∠136° → −33.4 ∠139° | −32.4 → −32.5 |
| VCN | −29.2 ∠−102° → −52.9 ∠−155° | −24.5 ∠−141° → −55.3 ∠−167° | −24.3 ∠−162° → −62.3 ∠−67° | −24.2 → −52.6 |
| VCP | −42.4 ∠138° → −51.4 ∠72° | −32.4 ∠118° → −46.2 ∠61° | −26.7 ∠104° → −43.0 ∠54° | −26.7 → −43.0 |
| Follower's drain (split core) | −42.7 ∠138° → −43.2 ∠137° | −32.0 ∠133° → −32.6 ∠134° | −25.9 ∠126° → −26.4 ∠129° | −25.9 → −26.4 |
| Left with the gate and the lines held | −25.3 → −25.3 | −17.2 → −17.3 | −11.6 → −11.7 | −11.6 → −11.7 |
| Whole gain, split schematic core | −20.9 → −21.1 | −14.4 → −16.0 | −9.9 → −12.1 | −9.9 → −12.1 |
