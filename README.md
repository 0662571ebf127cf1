# thud-conveyor

thud-conveyor is the receive front end of a wearable ultrasound patch in SKY130. It is a class A positive second-generation current conveyor (CCII+): the transducer current enters the low-impedance X pin and leaves at Z, where an on-chip 4 kohm res_high_po load turns it into a voltage. A translinear loop of native and 5 V devices cancels the n-to-p offset of the follower, and a 6-bit current DAC at Z, set by a successive-approximation search in SystemVerilog after power-good, trims the Z offset current. The conveyor runs from VDD (3.0 to 3.6 V) on g5v0d10v5 and nfet_05v0_nvt devices, and the trim logic from VDD18 (1.8 V).

```
                 VDD                                                   VDD18
 IREF --> ccii_bias --VBP VBPC VBNC--> ccii_core --> Z --+-- ccii_load 4k -- YR
                |                        ^    ^          +-- ccii_dac <-- ccii_shift_up x6 <-- CODE[5:0]
                +--IDAC------------------|----|------->  |   ccii_dac
                                 Y ------+    +-- X      +-- ccii_comparator(INN = YR) --> ccii_shift_down --> DECISION
                                                  ^          STROBE --> ccii_shift_up --> comparator strobe
                                              transducer
```

The analog macro is `ccii_analog` in `analog/ccii_analog.spice`, which instantiates the seven leaf cells. The conveyor core `ccii_core` holds the loop, the mirror with its Z output and J_Z, and the tail, so that every device whose ratio sets a figure is drawn in one cell. It is drawn by `layout/ccii_core.tcl` and simulated from its extraction; the other cells stay schematic with estimated wire loads. The trim search is `rtl/ccii_trim.sv`; in the whole-circuit benches it runs from its RTL in ngspice through d_cosim and Icarus (`benches/ccii_trim_logic.spice`).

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

The Z load returns to YR, not to Y. Through the 100 ohm of the Y source the load current would move v_Y and make the measured r_X read 100 ohm low, so the load and the comparator's replica return to a pin of their own.

## Results

@@RESULTS@@

## Commands

On a fresh machine with ngspice, Icarus and `signoff` installed, these two commands do all the set-up:

```
make main    # the core layout, then the whole circuit at tt: trim, 5 MHz burst and idle power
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

The project needs `signoff`, the machine's tested sign-off command, which runs every bench at the three corners of `signoff/ccii.limits.toml` (a locked copy of the specification's limits) and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the pending list. `.ci/run` installs what is missing, runs `make test`, draws the core layout, runs `signoff run` on each configuration in `signoff/`, prints the pending list and the wall time. `signoff/ccii.toml` judges every row on the whole channel with the core extracted (capacitance only); `signoff/ccii_core.toml` judges the drawn core alone, with DRC in KLayout and Magic, LVS, and its core_offset row. Python packages (numpy, matplotlib, pytest) are installed with pip into `build/venv`.

## Documents

- `doc/design_review.rst`: the faults of the design review, with their fixes and the rows that cover them.
- `doc/failures.rst`: the design failures met while building, with cause and fix.
- `doc/layout.rst`: the core layout, its floorplan and matching, and the computed drops along its source rails.
- `doc/crossings.rst`: the figures of each block at the crossings of the supply and temperature ranges, generated by `make crossings`.
