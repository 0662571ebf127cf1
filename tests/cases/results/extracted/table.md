| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| X input impedance at 1 MHz | at most 100 | 80.1 | ohm | ss | 60 | 80.1 | met on the extracted core |
| 5 MHz gain | 0.95 to 1.05 | 1.044 |  | ff | 0.995 | 1.044 | met on the extracted core |
| trim code, printed for each seed | no limit | 36 |  | tt, seed 2 | 29 | 36 | measured on the extracted core (stretch) |
