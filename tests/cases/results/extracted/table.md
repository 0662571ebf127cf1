| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| X input impedance at 1 MHz | at most 100 | 80.1 | ohm | ss | 60 | 80.1 | met on the extracted core |
| 5 MHz gain | at least 0.95, at most 1.05 | 1.044 |  | ff | 0.995 | 1.044 | met on the extracted core |
| trim code, printed for each seed | no limit | 36 |  | tt, seed 2 | 29 | 36 | measured on the extracted core (stretch) |
| 5 MHz gain | at least 0.98, at most 1.02 | 1.044 |  | ff | 1.0152 | 1.044 | missed on the extracted core |
