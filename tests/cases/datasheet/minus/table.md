| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| X input impedance at 1 MHz | at most 100 | 72.937 | ohm | ff | 40.025 | 72.937 | met on the schematic |
| \|i_Z/i_X\| -3 dB bandwidth, i_X sensed at the X pin, transducer model at X | at least 20 | 22.296 | MHz | ss | 22.296 | 27.298 | met on the schematic |
| systematic \|v_X - v_Y\| over 1.05 to 1.55 V at Y, X unloaded, before trim | at most 3 | 2.6754 | mV | ff | 0.5779 | 2.6754 | met on the schematic |
| random sigma of v_X - v_Y at the Y bias, printed | no limit | 5.3581 | mV | tt, sigma of 30 samples | 5.3581 | 5.3581 | measured on the schematic (stretch) |
| voltage-follower gain error over 1.05 to 1.55 V at Y, 10 kohm at X | at most 1.5 | 0.479 | % | ss | 0.3003 | 0.479 | met on the schematic |
| \|Z offset current\| 2 us after power-good, whole circuit, over mismatch seeds | at most 3 | 2.3369 | uA | ff sample 8 | 0.008499 | 2.3369 | met on the schematic |
| trim done after power-good at a 10 MHz clock, whole circuit | at most 2 | 0.8512 | us | tt sample 1 | 0.8512 | 0.8512 | met on the schematic |
| Z offset current before trim, printed for each seed | no limit | -3.4426 | uA | tt sample 1 | -5.219 | 2.8198 | measured on the schematic (stretch) |
| trim code, printed for each seed | no limit | 40 |  | tt sample 1 | 28 | 44 | measured on the schematic (stretch) |
| input-referred current noise at 1 MHz from .noise, transducer model at X | at most 20 | 18.841 | pA/rtHz | ff | 16.69 | 18.841 | met on the schematic |
| supply power on both rails after trim, from a transient | at most 2.6 | 2.3762 | mW | tt | 2.3762 | 2.3762 | met on the schematic |
| least V_DS - V_DSsat of the core devices at the Y bias | at least 150 | 153.13 | mV | ss | 153.13 | 153.13 | met on the schematic |
| whole circuit after trim: magnitude of i_Z over the transducer current with the sign of its in-phase part, 5 MHz burst | at least -1.02, at most -0.98 | -1.0039 |  | tt | -1.0039 | -1.0039 | met on the schematic |
| whole circuit after trim: magnitude of i_Z over the transducer current with the sign of its in-phase part, 5 MHz burst | at least -1.05, at most -0.95 | -0.97725 |  | ss | -1.0039 | -0.97725 | met on the schematic |
| i_Z overshoot for a 1 uA step of the transducer current, transducer model at X | at most 20 | 12.61 | % | tt | 5.672 | 12.61 | met on the schematic |
| core at its operating point after the supply ramp reaches 90 % | at most 1 | 0 | us | tt | 0 | 0 | met on the schematic |
| signed real part of the X impedance at 1 MHz, with the Z load returned to its own pin | at least 0 | 37.883 | ohm | tt | 37.883 | 70.897 | met on the schematic |
| core supply current at the end of a 1 ms ramp from zero, so a core left at zero current fails | at least 400 | 647.25 | uA | ss | 647.25 | 655.28 | met on the schematic |
| \|Z offset current\| 2 us after power-good, whole circuit, over mismatch seeds, power-good at the end of the 0.5 us ramps of VDD, VDD18 and IREF | at most 3 | 1.3015 | uA | ss t_pgood=0.6u sample 8 | 0.038433 | 1.3015 | met on the schematic |
| trim done after power-good at a 10 MHz clock, whole circuit, power-good at the end of the 0.5 us ramps of VDD, VDD18 and IREF | at most 2 | 1.7513 | us | tt t_pgood=0.6u sample 1 | 1.7512 | 1.7513 | met on the schematic |
