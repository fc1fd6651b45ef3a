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

| Corner | Before (9acb17e) | After (7eabaeb) |
|---|---|---|
| tt | −7.6 dB | −10.6 dB |
| ss_cold | −7.4 dB | −10.7 dB |
| ss_hot | −6.6 dB | −9.4 dB |
| ff_hot | −7.4 dB | −10.3 dB |

At 35 MHz the gain is now −13.4 to −15.0 dB over the corners, against −10.4 to −12.0 dB before. The row
psrr is still missed at every corner, by 4.3 to 5.6 dB.

### What was changed

Every change is in `dultra_bias`, so the core and its layout are as they were.

| Line | Before | After | Share at 52.5 MHz, tt |
|---|---|---|---|
| VBP | 12 kOhm, 10 pF to VDD | 4.3 kOhm, 40 pF to VDD, the same 200 ns | −12.3 to −21.4 dB |
| VCN | the replica's own node, 2 pF to VSS | 20 kOhm from the replica, 6 pF to VSS, bypassed while PRE | −24.5 to −62.3 dB |
| VCP | the diode's own node | 20 kOhm from the diode, 5 pF to VDD, bypassed while PRE | −25.7 to −43.1 dB |

VBP was the largest share. Its ripple against VDD was about 13 mV/V and flat over the band, which is a
capacitive divider rather than a filter that lets ripple through. The bleed's 1520 um of gate-drain
overlap pull the line toward N1, which does not follow VDD, and the load and the bleed (about 25 mS
together) turn the line's error into current at N1 and D1. With four times the capacitance to VDD the
error fell to about 5 mV/V.

VCN was made by XMA1, a PMOS mirror of PBR, into the replica. PBR itself lags VDD by 25 to 35 mV/V in the
band, so the replica's level moved by about 90 mV/V. The line now sits behind a 120 ns filter to VSS, which takes the
share down by some 30 dB. VCP's diode had no filter, and D1's swing and the load cascode's gate both
reach it. Its filter returns to VDD, as it is a PMOS line.

VSH was tried with 10 kOhm and 10 pF, the same 100 ns, which took its share from −33 to −39 dB. The
V-I converter must pull the line's capacitor down from VDD during pre-charge, and with twice the
capacitor VSH was still 0.4 V high when pre-charge ended at ss_cold, so READY rose 209 ns before the
output had settled. VSH's share is small, so the filter stayed at 20 kOhm and 5 pF.

A larger VBP capacitor buys little more. With 80 pF and 2.2 kOhm the worst value at tt went from −10.6
to −11.0 dB (schematic edit of the extracted netlist at tt), for twice the area, so it was not kept.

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

Each cell gives the share before (9acb17e) and after (7eabaeb), in dB and degrees. Figures from
`make psrr-paths`, extracted core except for the follower's drain and the last row, which come from the
split schematic core.

### tt

| Path | 17.5 MHz | 35 MHz | 52.5 MHz | Worst |
|---|---|---|---|---|
| Whole gain | −18.2 → −20.4 | −11.7 → −14.7 | −7.6 → −10.6 | −7.6 → −10.6 |
| Series switch gate | −40.8 ∠160° → −40.7 ∠160° | −45.2 ∠129° → −43.8 ∠132° | −50.9 ∠12° → −49.4 ∠66° | −40.8 → −40.7 |
| VBP | −19.8 ∠63° → −27.6 ∠58° | −15.0 ∠48° → −23.5 ∠40° | −12.3 ∠36° → −21.4 ∠29° | −12.3 → −21.4 |
| VBN | −72.9 ∠37° → −77.1 ∠38° | −55.8 ∠29° → −60.5 ∠34° | −45.9 ∠17° → −50.4 ∠29° | −45.9 → −50.4 |
| VSH | −31.7 ∠168° → −37.7 ∠171° | −32.5 ∠147° → −38.6 ∠150° | −33.3 ∠131° → −39.4 ∠134° | −31.7 → −37.7 |
| VCN | −28.5 ∠−105° → −53.5 ∠−153° | −24.4 ∠−148° → −54.5 ∠−169° | −24.5 ∠−169° → −62.3 ∠−139° | −24.3 → −52.9 |
| VCP | −40.4 ∠137° → −50.8 ∠70° | −30.8 ∠112° → −45.9 ∠56° | −25.7 ∠96° → −43.1 ∠48° | −25.7 → −43.1 |
| Follower's drain (split core) | −43.2 ∠140° → −43.7 ∠140° | −32.7 ∠131° → −33.2 ∠132° | −26.9 ∠123° → −27.3 ∠125° | −26.9 → −27.3 |
| Left with the gate and the lines held | −24.6 → −24.6 | −16.9 → −16.9 | −11.8 → −11.8 | −11.8 → −11.8 |
| Whole gain, split schematic core | −20.4 → −21.8 | −14.0 → −16.6 | −9.9 → −12.9 | −9.9 → −12.9 |

### ss_cold

| Path | 17.5 MHz | 35 MHz | 52.5 MHz | Worst |
|---|---|---|---|---|
| Whole gain | −18.9 → −20.7 | −12.0 → −15.0 | −7.4 → −10.7 | −7.4 → −10.7 |
| Series switch gate | −40.5 ∠163° → −40.4 ∠162° | −44.1 ∠133° → −43.0 ∠137° | −50.0 ∠30° → −48.3 ∠80° | −40.5 → −40.4 |
| VBP | −20.2 ∠64° → −27.3 ∠58° | −15.1 ∠53° → −23.2 ∠43° | −11.9 ∠43° → −20.8 ∠34° | −11.9 → −20.8 |
| VBN | −75.7 ∠42° → −79.4 ∠39° | −56.6 ∠42° → −61.5 ∠42° | −45.5 ∠30° → −50.5 ∠39° | −45.5 → −50.5 |
| VSH | −30.7 ∠174° → −36.5 ∠177° | −31.1 ∠155° → −37.1 ∠157° | −31.5 ∠140° → −37.5 ∠143° | −30.7 → −36.5 |
| VCN | −27.5 ∠−99° → −50.1 ∠−152° | −22.6 ∠−141° → −50.4 ∠−172° | −22.1 ∠−164° → −56.4 ∠−172° | −22.1 → −49.4 |
| VCP | −38.0 ∠133° → −49.3 ∠70° | −28.6 ∠110° → −44.4 ∠58° | −23.4 ∠96° → −41.3 ∠52° | −23.4 → −41.3 |
| Follower's drain (split core) | −45.0 ∠143° → −45.5 ∠142° | −34.2 ∠136° → −34.7 ∠137° | −27.9 ∠129° → −28.4 ∠131° | −27.9 → −28.4 |
| Left with the gate and the lines held | −25.0 → −25.0 | −17.5 → −17.5 | −12.1 → −12.1 | −12.1 → −12.1 |
| Whole gain, split schematic core | −20.9 → −22.0 | −14.2 → −16.8 | −9.6 → −12.8 | −9.6 → −12.8 |

### ss_hot

| Path | 17.5 MHz | 35 MHz | 52.5 MHz | Worst |
|---|---|---|---|---|
| Whole gain | −17.0 → −19.3 | −10.4 → −13.4 | −6.6 → −9.4 | −6.6 → −9.4 |
| Series switch gate | −43.1 ∠154° → −42.9 ∠154° | −51.0 ∠100° → −48.2 ∠112° | −44.8 ∠−33° → −48.1 ∠−0° | −43.1 → −42.9 |
| VBP | −19.3 ∠59° → −27.4 ∠53° | −14.7 ∠40° → −23.7 ∠32° | −12.5 ∠26° → −22.0 ∠20° | −12.5 → −22.0 |
| VBN | −70.8 ∠35° → −75.0 ∠35° | −53.9 ∠19° → −58.4 ∠26° | −44.7 ∠4° → −48.7 ∠17° | −44.7 → −48.7 |
| VSH | −32.9 ∠162° → −39.0 ∠164° | −34.1 ∠139° → −40.2 ∠141° | −35.3 ∠121° → −41.5 ∠124° | −32.9 → −39.0 |
| VCN | −27.0 ∠−119° → −53.2 ∠−159° | −24.2 ∠−162° → −55.0 ∠−171° | −25.1 ∠179° → −60.4 ∠−128° | −24.2 → −52.9 |
| VCP | −38.4 ∠126° → −50.2 ∠64° | −29.4 ∠101° → −45.7 ∠49° | −24.7 ∠85° → −43.3 ∠39° | −24.7 → −43.3 |
| Follower's drain (split core) | −41.6 ∠139° → −42.1 ∠140° | −31.4 ∠125° → −31.8 ∠127° | −26.0 ∠115° → −26.3 ∠117° | −26.0 → −26.3 |
| Left with the gate and the lines held | −22.7 → −22.7 | −15.0 → −15.0 | −10.1 → −10.1 | −10.1 → −10.1 |
| Whole gain, split schematic core | −19.1 → −20.6 | −12.6 → −15.3 | −8.8 → −11.7 | −8.8 → −11.7 |

### ff_hot

| Path | 17.5 MHz | 35 MHz | 52.5 MHz | Worst |
|---|---|---|---|---|
| Whole gain | −18.6 → −20.8 | −12.0 → −14.8 | −7.4 → −10.3 | −7.4 → −10.3 |
| Series switch gate | −39.0 ∠164° → −38.9 ∠164° | −41.8 ∠141° → −41.0 ∠142° | −50.5 ∠83° → −45.7 ∠102° | −39.0 → −38.9 |
| VBP | −20.0 ∠65° → −27.6 ∠60° | −14.9 ∠51° → −23.2 ∠45° | −11.8 ∠41° → −20.7 ∠35° | −11.8 → −20.7 |
| VBN | −72.0 ∠34° → −76.0 ∠37° | −54.6 ∠33° → −59.1 ∠38° | −44.0 ∠24° → −48.4 ∠36° | −44.0 → −48.4 |
| VSH | −32.4 ∠172° → −38.3 ∠175° | −32.9 ∠152° → −38.9 ∠154° | −33.3 ∠136° → −39.3 ∠139° | −32.4 → −38.3 |
| VCN | −29.2 ∠−102° → −53.0 ∠−154° | −24.5 ∠−141° → −55.0 ∠−169° | −24.3 ∠−162° → −66.5 ∠−67° | −24.2 → −52.6 |
| VCP | −42.4 ∠138° → −51.9 ∠73° | −32.4 ∠118° → −46.7 ∠63° | −26.7 ∠104° → −43.4 ∠56° | −26.7 → −43.4 |
| Follower's drain (split core) | −42.7 ∠138° → −43.2 ∠137° | −32.0 ∠133° → −32.6 ∠134° | −25.9 ∠126° → −26.4 ∠129° | −25.9 → −26.4 |
| Left with the gate and the lines held | −25.3 → −25.3 | −17.2 → −17.2 | −11.6 → −11.6 | −11.6 → −11.6 |
| Whole gain, split schematic core | −20.9 → −22.2 | −14.4 → −16.8 | −9.9 → −12.7 | −9.9 → −12.7 |
