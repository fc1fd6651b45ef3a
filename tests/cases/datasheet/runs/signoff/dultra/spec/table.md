| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance at 35 MHz | at least 59, at most 63 | 60.83 | dBΩ | ff_hot | 60.83 | 61.44 | met on the schematic |
| Transimpedance at 35 MHz under mismatch | at least 59, at most 63 | 61.56 | dBΩ | tt sample 2 | 61.33 | 61.56 | met on the schematic |
| Echo transimpedance as READY rises | at least 59, at most 63 | 58.7 | dBΩ | ff_hot | 58.7 | 61.43 | missed on the schematic |
| Wake-up, stretch | at most 200 | 410.1 | ns | ff_hot | 409.2 | 410.1 | missed on the schematic (stretch) |
| Model against transistors at 35 MHz | at most 0.5 | 0.126 | dB | ff_hot | 0.125 | 0.126 | met |
| Sequencer bench | at most 0 | 0 | failures | tt | 0 | 0 | met |
