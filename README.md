# thud-conveyor

thud-conveyor is the receive front end of a wearable ultrasound patch in SKY130. It is a class A positive second-generation current conveyor (CCII+): the transducer current enters the low-impedance X pin and leaves at Z, where an on-chip 4 kohm res_high_po load turns it into a voltage. A translinear loop of native and 5 V devices cancels the n-to-p offset of the follower, and a 6-bit current DAC at Z, set by a successive-approximation search in SystemVerilog after power-good, trims the Z offset current. The conveyor runs from VDD (3.0 to 3.6 V) on g5v0d10v5 and nfet_05v0_nvt devices, and the trim logic from VDD18 (1.8 V).

```
                 VDD                                                         VDD18
 IREF --> ccii_bias --VBP VBPC VBNC--> ccii_core --MIR MIRC--> ccii_output --> Z --+-- ccii_load 4k -- YR
                |                        ^    ^                                  +-- ccii_dac <-- ccii_shift_up x6 <-- CODE[5:0]
                +--IDAC------------------|----|--------------> ccii_dac          +-- ccii_comparator(INN = YR) --> ccii_shift_down --> DECISION
                                 Y ------+    +------ X <-- transducer           STROBE --> ccii_shift_up --> comparator strobe
```

The analog macro is `ccii_analog` in `analog/ccii_analog.spice`, which instantiates the eight leaf cells. The trim search is `rtl/ccii_trim.sv`; in the whole-circuit benches it runs from its RTL in ngspice through d_cosim and Icarus (`benches/ccii_trim_logic.spice`).

## Pins

| Pin | Direction | Domain | Use |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | conveyor |
| VDD18 | supply | 1.8 V | logic and level shifters |
| VSS | ground | | |
| IREF | input | VDD | 10 uA reference current into an nMOS diode stack |
| Y | input | VDD | follower input, 1.3 V bias |
| YR | input | VDD | return of the Z load and reference of the comparator, tied to the Y bias source off chip |
| X | input | VDD | current input |
| Z | output | VDD | current output, 4 kohm to YR on chip, drives 0.5 pF |
| CODE[5:0], STROBE | input | VDD18 | trim code and comparator strobe from the trim logic |
| DECISION | output | VDD18 | comparator decision, high when Z is above YR |

YR departs from the plan, where the Z load returned to Y. Through the 100 ohm of the Y source the load current moved v_Y and made the measured r_X read 100 ohm low, so the load and the comparator's replica now return to a pin of their own.

## Results

All figures are from schematic simulation, from one run of `signoff run signoff/ccii.toml` (signoff 1.6c) on this commit's circuit. The worst corner is the one where the figure is closest to or furthest past its limit. Seeded rows ran 8 mismatch seeds at each corner, the offset sigma 30 seeds at tt.

| Row | Limit | tt | Worst (corner) | Met |
|---|---|---|---|---|
| rx | at most 100 ohm | 42.3 | 55.5 (ss) | yes |
| rx_stretch | at most 30 ohm | 42.3 | 55.5 (ss) | no, stretch |
| bandwidth | at least 20 MHz | 114 | 96.4 (ff) | yes |
| bandwidth_stretch | at least 30 MHz | 114 | 96.4 (ff) | yes, stretch |
| offset | at most 3 mV | 0.67 | 1.50 (ss) | yes |
| offset_sigma | printed | 5.69 mV | | stretch |
| gain_error | at most 1.5 % | 0.45 | 0.48 (ss) | yes |
| trim_offset | at most 3 uA | 0.09 to 1.30 | 1.70 (ss, seed 6) | yes |
| trim_time | at most 2 us | 0.85 | 0.85 | yes |
| offset_before_trim | printed | -8.2 to 5.5 uA | -8.2 to 6.1 uA | stretch |
| trim_code | printed | 20 to 49 | 18 to 49 | stretch |
| noise | at most 20 pA/rtHz | 26.4 | 26.6 (ss) | no, pending |
| power | at most 2.6 mW | 2.29 | | yes |
| saturation | at least 150 mV at ss | | 170 (ss) | yes |
| function_typical | 0.98 to 1.02 | 1.016 | | yes |
| function | 0.95 to 1.05 | 1.016 | 1.031 (ff) | yes |
| stability | at most 20 % | 61 | 61 (tt) | no, pending |
| startup | at most 1 us | 0 | 0 | yes |
| model_agreement | at most 0.2 dB | | | not built, pending |
| logic_bench, logic_reset | 0 | | | not built, pending |
| flow_routing, flow_setup, flow_hold | 0, 0 ns, 0 ns | | | not built, pending |
| rx_real (own) | at least 0 ohm | 35.1 | 29.0 (ff) | yes |
| startup_current (own) | at least 400 uA | 520 | 517 (ss) | yes |
| comparator_offset_sigma (own) | at most 2 mV | 1.44 | 1.45 (ss) | yes |
| dac_low (own) | -16.5 to -15.5 uA | -16.22 to -14.91 | -14.76 (ss, seed 6) | no, pending |
| dac_high (own) | 15.0 to 16.0 uA | 14.35 to 15.96 | 14.18 (ss, seed 3) | no, pending |
| dac_step (own) | at most 0.25 uA | 0.03 to 0.10 | 0.11 (ss, seed 3) | yes |

The comparator and DAC rows are newer than that run. Their figures come from `signoff sim signoff/ccii.toml BENCH --corner C` at tt, ss and ff with the rows' seeds (30 for the comparator offset, 8 for the DAC). The DAC's full scale spreads with the mismatch of its 8 uA reference copy in the bias distributor and of its sink input, which `signoff/pending` describes.

The X impedance is inductive, about 3.7 uH at tt (Zx = 35 + j23.5 ohm at 1 MHz). With the transducer's 10 pF it forms a series resonance near 26 MHz, which gives the 61 % overshoot of the step bench and 10.4 dB of peaking in i_Z over the transducer current at tt (9.2 dB at ss, 10.3 dB at ff), with a system bandwidth of 33 to 39 MHz. The failure log records the analysis and five attempts. Everything not yet met or not yet built is listed in `signoff/pending`, which CI prints.

## Commands

On a fresh machine with ngspice, Icarus and `signoff` installed, these two commands do all the set-up:

```
make main    # the whole circuit at tt: trim, 5 MHz burst and idle power
make test    # the project's own tests
```

`make main` prints, among its figures, offset_before_ua (the Z offset current before trim), code, offset_after_ua and gain (the burst gain). Other targets:

| Target | Does |
|---|---|
| `make sim BENCH=rx CORNER=ss` | one bench at one corner |
| `make signoff` | the whole sign-off run |
| `make tables` | gm/ID tables of nfet_05v0_nvt, nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt into build/gmid (ngspice sweeps by `ccii/gmid.py`) |
| `make blocks` | the DAC and comparator benches through `signoff sim` at tt without mismatch, then the comparator's delay and kickback bench and the trim logic bench in plain ngspice |
| `make crossings` | each block's shortest bench at the crossings of the supply and temperature ranges, outside CI, into `doc/crossings.rst` |
| `make rtl` | the Icarus build of the trim logic for d_cosim |
| `make layout` | the core layout, drawn by Magic from `layout/ccii_core.tcl` into build/layout/ccii_core.gds |
| `make figures` | the layout picture doc/figures/ccii_core_layout.png, rendered by KLayout from that GDS |

The project needs `signoff`, the machine's tested sign-off command, which runs every bench at the three corners of `signoff/ccii.limits.toml` (a locked copy of the specification's limits) and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list. `.ci/run` installs what is missing, runs `make test`, draws the core layout, runs `signoff run` on each configuration in `signoff/`, prints the pending list and the wall time. Python packages (numpy, matplotlib, pytest) are installed from PyPI into `build/venv`.

## Documents

- `doc/design_review.rst`: the faults of the design review, with their fixes and the rows that cover them.
- `doc/failures.rst`: the design failures met while building, with cause and fix.
- `doc/layout.rst`: the core layout, its floorplan and matching, and the computed drops along its source rails.
- `doc/crossings.rst`: the figures of each block at the crossings of the supply and temperature ranges, generated by `make crossings`.
