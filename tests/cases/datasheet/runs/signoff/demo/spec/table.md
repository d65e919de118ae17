| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access | at most 12 | 3.5204 | ns | ss_cold | 1.0684 | 3.5204 | met on the schematic |
| Read margin less 3 sigma | at least 50 | 164.29 | mV | ss_cold, 3sigma of 3 samples | 164.29 | 286.02 | met on the schematic |
| Retention | at least 20 | 33 | us | ff_hot vdd=1.62 sample 2 | 33 | 55 | met on the schematic |
| Model against transistors | at most 15 |  | % |  |  |  | not measured |
| wakeup_stretch | at most 2 | 3.5204 | ns | ss_cold | 1.0684 | 3.5204 | missed on the schematic (stretch) |
| Oldest row | at most 340 | 305 | cycles | tt | 305 | 305 | met |
