| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole circuit after trim: magnitude of i_Z over the transducer current with the sign of its in-phase part, 5 MHz burst | at least -1.02, at most -0.98 | -1.0085 |  | tt | -1.0085 | -1.0085 | met on the schematic |
| whole circuit after trim: magnitude of i_Z over the transducer current with the sign of its in-phase part, 5 MHz burst | at least -1.05, at most -0.95 | -0.9712 |  | ss | -1.0085 | -0.9712 | met on the schematic |
| signed real part of the X impedance at 1 MHz, with the Z load returned to its own pin | at least 0 | 41.3 | ohm | tt | 41.3 | 73.9 | met on the schematic |
| core supply current at the end of a 1 ms ramp from zero, so a core left at zero current fails | at least 400 | 644.7 | uA | ss | 644.7 | 652.3 | met on the schematic |
