| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| X input impedance at 1 MHz | at most 100 | 73.8 | ohm | ss | 54.6 | 73.8 | met on the schematic |
| 5 MHz gain | at least 0.95, at most 1.05 | 1.0391 |  | ff | 0.9911 | 1.0391 | met on the schematic |
| 5 MHz gain | at least 0.98, at most 1.02 | 1.0391 |  | ff | 1.0108 | 1.0391 | missed on the schematic |
