| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance at 35 MHz | at least 59, at most 63 | 60.83 | dBΩ | ff_hot | 60.83 | 61.44 | met on the schematic |
| Transimpedance at 35 MHz under mismatch | at least 59, at most 63 | 61.56 | dBΩ | tt sample 2 | 61.33 | 61.56 | met on the schematic |
| Echo transimpedance as READY rises | at least 59, at most 63 | 58.7 | dBΩ | ff_hot | 58.7 | 61.43 | missed on the schematic |
| Wake-up, stretch | at most 200 | 410.1 | ns | ff_hot | 409.2 | 410.1 | missed on the schematic (stretch) |
| Model against transistors at 35 MHz | at most 0.5 | 0.126 | dB | ff_hot | 0.125 | 0.126 | met |
| Sequencer bench | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Gain from VDD to OUT, worst over 17.5 to 52.5 MHz | at most -15 | -16.1 | dB | ss_hot | -22.4 | -16.1 | met on the schematic |
| Gain from VDD to OUT over the band, stretch | at most -25 | -16.1 | dB | ss_hot | -22.4 | -16.1 | missed on the schematic (stretch) |
| Supply sag while awake: series switch resistance while READY is high | at most 10 | 6.2 | Ω | ss_cold | 4.9 | 6.2 | met on the schematic |
| Supply sag while awake: READY rises again only after settling | at least 0 | 12.5 | ns | ff_hot | 12.5 | 18 | met on the schematic |
| Supply sag while awake: time with OE low after READY first rose | at most 0 | 0 | ns | ss_cold | 0 | 0 | met on the schematic |
| THD at 0.4 Vpp and 35 MHz with IBIAS at each end of its range | at most -40 | -41.3 | dBc | ff_hot ibias_current=40u | -47.2 | -41.3 | met on the schematic |
