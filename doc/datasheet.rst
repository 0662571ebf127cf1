.. the tables and figures between the generated marks are written by ccii/datasheet.py (make datasheet); the rest is hand-written

thud-conveyor receive channel
=============================

The channel is the receive front end of a wearable ultrasound patch in SKY130. It is a class A positive second-generation current conveyor (CCII+). The transducer current enters the low-impedance X pin, and the same current leaves the Z node into an on-chip 4 kohm res_high_po load returned to the YR pin, where it reads as a voltage for the next stage. The Y pin sets the DC level of X through a native source follower.

A translinear loop of diode-connected native and 5 V devices cancels the n-to-p offset of the follower, so that X sits within a few millivolts of Y without trimming. What is left of the Z offset current comes from mismatch. At power-up a 6-bit current DAC at Z, set by a successive-approximation search in the trim logic, cancels most of it in steps of 0.5 uA. The offset left after trim is given in the electrical characteristics. The conveyor runs from VDD (3.0 to 3.6 V) on g5v0d10v5 and nfet_05v0_nvt devices, the trim logic and level shifters from VDD18 (1.8 V) on sky130_fd_sc_hd cells.

Block diagram
-------------

::

                 VDD                                                   VDD18
   IREF --> ccii_bias --VBP VBPC--> ccii_core --> Z --+-- ccii_load 4k -- YR
                  |                        ^    ^          +-- ccii_dac <-- level shifters <-- CODE[5:0] --+
                  +--IDAC------------------|----|------->  |                                               |
                                   Y ------+    +-- X      +-- ccii_comparator (INN = YR) --> DECISION --> ccii_trim <-- CLK, PGOOD
                                                    ^                ^                                      |
                                                transducer           +---------- STROBE -------------------+--> DONE

The analog macro ``ccii_analog`` holds the bias distributor, the conveyor core, the Z load, the DAC, the comparator and the level shifters. The trim logic ``ccii_trim`` is synthesized from SystemVerilog.

Pins
----

=========  =========  ======  ==================================================================
Pin        Direction  Domain  Use
=========  =========  ======  ==================================================================
VDD        supply             conveyor, 3.0 to 3.6 V
VDD18      supply             trim logic and level shifters, 1.8 V
VSS        ground
IREF       input      VDD     10 uA reference current into an nMOS diode stack
Y          input      VDD     follower input at 1.3 V, carries no DC current
YR         input      VDD     return of the Z load and reference of the comparator, tied to the Y bias source
X          input      VDD     current input, from the transducer
Z          output     VDD     current output, 4 kohm to YR on chip, drives up to 0.5 pF
CLK        input      VDD18   10 MHz trim clock
PGOOD      input      VDD18   low holds the trim in reset, rising starts the search
DONE       output     VDD18   trim finished, high until PGOOD falls
CODE[5:0]  output     VDD18   trim code, also driving the DAC
=========  =========  ======  ==================================================================

Y and YR are meant to be fed from one 1.3 V source, each through its own connection. The Z load current returns through YR and never through Y, so it does not move the follower's input.

Operating conditions
--------------------

===========================  =====  =====  =====  =======
Parameter                    Min    Typ    Max    Unit
===========================  =====  =====  =====  =======
VDD                          3.0    3.3    3.6    V
VDD18                        1.62   1.8    1.98   V
Junction temperature         0      27     85     C
Y bias                              1.3           V
IREF                                10            uA
CLK frequency during trim           10            MHz
Source impedance at Y, YR           100           ohm
Transducer at X, to 1.3 V           10 || 20k     pF || ohm
Load at Z, beyond the pin                  0.5    pF
===========================  =====  =====  =====  =======

The transducer model at X is 10 pF and 20 kohm in parallel, returned to the 1.3 V bias; X must carry no DC load. Returned to ground, the 20 kohm would draw a DC current out of X, which the channel conveys to Z, and the trim could not cancel it. A Y bias of 1.05 to 1.55 V is the range of the follower's offset and gain rows, over which the other characteristics are not met.

The channel is class A, and its bias sets how far the input current may swing. Current drawn out of X stops near the core's bias current of 100 uA at every corner, while current pushed into X compresses the mirrors gradually. Between these ends the large-signal gain drifts with the current by one to two percent at ss and ff, so the range over which it stays within 1 % of its small-signal value is narrower there. The table gives that range (linear bench, a 20 us ramp of current into X with no transducer, in the sign-off run).

.. generated by ccii/datasheet.py from make signoff on commit f7834f6: linear range, do not edit by hand

======  =========  =======
Corner  From (uA)  To (uA)
======  =========  =======
tt      -65.5      65.8
ss      -53.54     29.86
ff      -19.3      103.2
======  =========  =======

.. end of generated linear range

PGOOD must stay low until both supplies are inside their ranges and IREF flows, and it may rise as soon as they are. The core and the DAC are then still settling, and the search waits for them before its first decision (section Trim). The trim benches ramp VDD, VDD18 and IREF from zero in 0.5 us and raise PGOOD either at the end of the ramps or 1.4 us after them, and the trim rows of both cases are given in the electrical characteristics. PGOOD is synchronized to CLK by two registers, so the search sees it at the second rising CLK edge after PGOOD rises. PGOOD falling resets the code to 32 at once, and a new rising edge starts a new search.

The start-up times of the electrical characteristics come from two benches. In the first VDD ramps from zero over 1 ms with IREF present from the start, and the core is at its operating point by the time VDD passes 90 % of its final value. In the second IREF is enabled 2 us after a 1 us edge of VDD, the core starts from zero current, and the time is counted from IREF reaching 90 % of its value. No start-up time is given for faster supply ramps.

The code holds after the trim while VDD may move, and the Z offset current then follows VDD. In the drift bench the search runs at 3.3 V, after which VDD is held at 3.0 V and at 3.6 V. Without mismatch the offset current changed by -2.30, -2.38 and -2.37 uA/V between 3.3 and 3.0 V at tt, ss and ff, and by -1.24, -1.21 and -1.40 uA/V between 3.3 and 3.6 V. Over four mismatch seeds at ss the low side ranged from -2.1 to -3.3 uA/V. A supply that sags by 0.3 V after the trim can thus add about 1 uA to the trim's own error, and a larger change of VDD calls for a new trim by cycling PGOOD.

Ripple on VDD at 1 MHz reaches the load as 1.84, 4.14 and 1.96 nA of input-referred current per mV at tt, ss and ff (ripple bench, the whole macro at code 32 with the transducer model at X). Ripple on VDD18 reaches Z only through the level shifters, whose outputs rest at VDD or VSS while the code holds, and the simulated figure is below 1e-11 pA/mV, which is numerical noise. Coupling through the substrate and the wiring is not modelled.

The trim also holds with less load at Z than the 0.5 pF that the comparator's replica copies. With 0.05 pF at Z the search ended one or two codes lower than with 0.5 pF in 13 of the 16 seeds at tt and ff and at the same code at ss, and the offset after trim stayed within 0.73 uA over the 8 seeds at each corner, against 1.46 uA with 0.5 pF. The figures of these three paragraphs come from ``signoff sim`` of the drift, ripple and trim benches on commit 87aca8e, with the core extracted and the other blocks as schematics.

Electrical characteristics
--------------------------

Conditions: three corners, each with its supplies and temperature. tt is the typical process at VDD 3.3 V, VDD18 1.8 V and 27 C. ss is the slow process with high resistor and capacitor corners at 3.0 V, 1.62 V and 0 C. ff is the fast process with low resistor and capacitor corners at 3.6 V, 1.98 V and 85 C. Y and YR are fed from 1.3 V through 100 ohm, the transducer model (a current source with 10 pF and 20 kohm in parallel, returned to the 1.3 V bias) is at X, and Z drives its on-chip load and 0.5 pF. The offset rows are taken with X open, and the gain error with 10 kohm from X to the 1.3 V bias. Both sweep the Y bias from 1.05 to 1.55 V. The DAC sits at code 32 except in the trim, 5 MHz and supply drift runs, which power up the whole circuit with the trim logic and trim before they measure. The supply drift run trims at 3.3 V at every corner and then holds VDD at 3.0 and 3.6 V, one trim row has 0.05 pF at Z, and two trim rows raise PGOOD at the end of the 0.5 us supply ramps instead of 1.4 us after them.

Min and Max are the extremes over the three corners, Typ is the tt figure. The trim rows are taken over 8 mismatch seeds at each corner, with Typ the median of the tt seeds (the lower of the middle two). The offset sigma is over 30 seeds at tt, the comparator's at tt too. The supply power is held at tt alone and the saturation margin at ss alone, as the specification states them. The From column says which netlist made the figure: the extracted core (capacitance only) with the other blocks as schematics with estimated wire loads, the schematic alone for rows of the DAC and comparator benches, or the model against the extracted core. The specification's limits and the status of each row are in the results table of the README, and the rows not yet met are listed in the pending list of the sign-off configuration.

.. generated by ccii/datasheet.py from make signoff on commit f7834f6: characteristics, do not edit by hand

=====================================================================  =========  ========  =========  =======  ===========================
Parameter                                                              Min        Typ       Max        Unit     From
=====================================================================  =========  ========  =========  =======  ===========================
X input impedance at 1 MHz                                             51.2       51.2      66.82      ohm      extracted core
Real part of Z_X at 1 MHz                                              45.75      45.75     63.05      ohm      extracted core
Magnitude of Z_X at 5 MHz                                              135.8      135.8     163.3      ohm      extracted core
Series inductance of the X port                                        3.521      3.657     4.328      uH       extracted core
i_Z/i_X -3 dB bandwidth                                                23.82      28.43     28.68      MHz      extracted core
System -3 dB bandwidth, i_Z over the transducer current                24.26      26.99     26.99      MHz      extracted core
System peaking                                                         0.2779     0.8828    1.241      dB       extracted core
5 MHz gain after trim, signed                                          0.9864     1.014     1.02       -        extracted core
5 MHz gain after trim, in-phase part                                   0.9337     0.9721    0.9772     -        extracted core
5 MHz gain after trim, phase                                           -18.82     -16.48    -16.48     deg      extracted core
Overshoot about the settled value, 1 uA step                           6.919      12.11     15.22      %        extracted core
Systematic offset, v_X - v_Y                                           0.8673     0.8673    2.352      mV       extracted core
Random offset sigma, v_X - v_Y                                                    4.456                mV       extracted core
Voltage-follower gain error                                            0.5053     0.5337    0.5473     %        extracted core
Input-referred current noise at 1 MHz                                  14.09      14.87     15.91      pA/rtHz  extracted core
Z offset current before trim                                           -2.569     0.5315    5.29       uA       extracted core
Z offset current after trim, magnitude                                 0.1096     0.5021    1.274      uA       extracted core
Z offset current after trim with 0.05 pF at Z, magnitude               0.1015     0.2887    1.37       uA       extracted core
Change of the Z offset current with VDD after trim                     2.063      2.063     2.178      uA/V     extracted core
Trim code                                                              22         31        39         -        extracted core
Trim time after PGOOD                                                  1.751      1.751     1.751      us       extracted core
Z offset current after trim, PGOOD at the end of the ramps, magnitude  0.109      0.5019    1.274      uA       extracted core
Trim time after PGOOD at the end of the ramps                          1.751      1.751     1.751      us       extracted core
Supply power, both rails                                                          2.574                mW       extracted core
VDD ripple at 1 MHz, referred to the input                             1841       1841      3620       pA/mV    extracted core
VDD18 ripple at 1 MHz, referred to the input                           2.403e-12  4.03e-12  5.788e-12  pA/mV    extracted core
Saturation margin of the core                                          152.9                           mV       extracted core
Start-up time after a 1 ms supply ramp                                 0          0         0          us       extracted core
Start-up time after IREF is enabled on a full supply                   0.4357     0.5256    0.5256     us       extracted core
Core supply current after a 1 ms ramp                                  706.1      711       715        uA       extracted core
Comparator offset sigma                                                           1.437                mV       schematic
DAC current at code 0                                                  -16.14     -16.01    -15.79     uA       schematic
DAC current at code 63                                                 15.28      15.54     15.7       uA       schematic
DAC step error                                                         0.01696    0.02705   0.04396    uA       schematic
Systematic Z offset before trim                                        -0.6521    -0.07513  0.6355     uA       model of the extracted core
Systematic Z offset after the model's trim                             -0.3645    -0.07513  -0.07513   uA       model of the extracted core
Model against transistors, i_Z/i_X at 1 MHz                            0.002702   0.002702  0.01485    dB       model and extracted core
Model against transistors, i_L/i_source at 5 MHz, magnitude            0.04292    0.04292   0.06062    dB       model and extracted core
Model against transistors, i_L/i_source at 5 MHz, phase                0.08816    0.1018    0.5131     deg      model and extracted core
=====================================================================  =========  ========  =========  =======  ===========================

.. end of generated characteristics

Typical performance curves
--------------------------

The curves are drawn by ccii/datasheet.py from the data files that the benches write in the sign-off run named above, on the extracted core at the three corners.

.. figure:: figures/response.png

   X input impedance (rx bench), and i_Z/i_X with i_X sensed at the X pin together with the system response i_Z over the transducer current (bw bench). The series inductance of the X port resonates with the transducer's 10 pF near 25 MHz.

.. figure:: figures/step.png

   Change of i_Z for a 1 uA step of the transducer current with a 0.5 ns edge (step bench), each corner from its own level before the step.

.. figure:: figures/noise.png

   Input-referred current noise with the transducer at X (noise bench, .noise). The dotted line is the specification's 20 pA/rtHz at 1 MHz.

.. figure:: figures/trim.png

   Trim code and Z offset current before and after trim for each mismatch seed (trim bench, whole circuit with the trim logic's RTL in d_cosim). The dotted line is the specification's 3 uA after trim.

.. figure:: figures/ccii_core_layout.png

   The drawn conveyor core (``make figures``, rendered from the GDS of layout/ccii_core.tcl). The layout description gives its floorplan and matching.

CCII- variant
-------------

The CCII- variant, the macro ccii_analog_minus, has the pins, bias, Z load, DAC, comparator and trim logic of the channel above, and its Z current is the inverse of the X current. Its core, ccii_core_minus, keeps the translinear loop and the mirror units of the CCII+ core. Z is taken from a fifth tail unit, which carries the bias current plus i_X, and a mirror unit with a 1:1 reference sinks the bias current at Z, so that only -i_X leaves the pin.

The variant is judged by its own configuration and locked limits on the core, start-up, trim and whole-circuit benches, at the corners and conditions of the electrical characteristics above. Its rows and their status are in the second results table of the README. The gain at 5 MHz is given signed, as the magnitude of i_Z over the transducer current with the sign of its in-phase part, and the overshoot is taken about the settled value. Min, Typ and Max are taken as above, and the From column says whether the bench ran on the extracted core or on the schematic.

.. generated by ccii/datasheet.py from make signoff on commit f7834f6: CCII- characteristics, do not edit by hand

=====================================================================  ========  =======  =======  =======  ==============
Parameter                                                              Min       Typ      Max      Unit     From
=====================================================================  ========  =======  =======  =======  ==============
X input impedance at 1 MHz                                             50.61     50.61    64.47    ohm      extracted core
Real part of Z_X at 1 MHz                                              44.18     44.18    60.59    ohm      extracted core
Magnitude of Z_X at 5 MHz                                              131.5     138.2    189.4    ohm      extracted core
Series inductance of the X port                                        3.405     3.928    5.459    uH       extracted core
i_Z/i_X -3 dB bandwidth                                                24.1      28.65    28.65    MHz      extracted core
System -3 dB bandwidth, i_Z over the transducer current                24.59     29.29    29.29    MHz      extracted core
System peaking                                                         0.1232    0.8067   0.8984   dB       extracted core
5 MHz gain after trim, signed                                          -1.008    -1.008   -0.9756  -        extracted core
5 MHz gain after trim, in-phase part                                   -0.9567   -0.9567  -0.9141  -        extracted core
5 MHz gain after trim, phase                                           159.4     161.6    161.6    deg      extracted core
Overshoot about the settled value, 1 uA step                           5.471     12.02    13.34    %        extracted core
Systematic offset, v_X - v_Y                                           0.5862    0.5862   1.998    mV       extracted core
Random offset sigma, v_X - v_Y                                                   4.108             mV       extracted core
Voltage-follower gain error                                            0.4377    0.477    0.5029   %        extracted core
Input-referred current noise at 1 MHz                                  16.62     17.45    18.57    pA/rtHz  extracted core
Z offset current before trim                                           -5.658    -0.8217  4.892    uA       extracted core
Z offset current after trim, magnitude                                 0.000816  0.3327   1.205    uA       extracted core
Trim code                                                              23        30       41       -        extracted core
Trim time after PGOOD                                                  1.751     1.751    1.751    us       extracted core
Z offset current after trim, PGOOD at the end of the ramps, magnitude  0.001145  0.333    1.205    uA       extracted core
Trim time after PGOOD at the end of the ramps                          1.751     1.751    1.751    us       extracted core
Supply power, both rails                                                         2.376             mW       extracted core
Saturation margin of the core                                          153.1                       mV       extracted core
Start-up time after a 1 ms supply ramp                                 0         0        0        us       extracted core
Core supply current after a 1 ms ramp                                  646.6     651      654.9    uA       extracted core
=====================================================================  ========  =======  =======  =======  ==============

.. figure:: figures/step_channels.png

   Change of i_Z for a 1 uA step of the transducer current with a 0.5 ns edge (step bench), CCII+ solid and CCII- dashed, each corner from its own level before the step (make signoff on commit f7834f6, both on the extracted core).

.. end of generated CCII- characteristics

Trim
----

The DAC adds (code - 32) x 0.5 uA into Z, from -16 uA at code 0 to +15.5 uA at code 63. The search tries each bit from the MSB. A trial code is applied at a rising CLK edge, the comparator is strobed while CLK is low, and a decision of Z above YR clears the trial bit at the next rising edge. The first strobe follows nine cycles of settling after the synchronizer, and DONE rises at the eighteenth rising edge after PGOOD. At 10 MHz DONE therefore rises 1.7 to 1.8 us after PGOOD, as the phase of PGOOD against CLK varies (logic testbench), and the trim benches raise PGOOD 50 ns before a rising edge. The search counts cycles, so a clock below 9 MHz would take it past 2 us, and the trim is only given at 10 MHz. The strobe stays off from then on, so that the comparator draws no current and does not disturb Z while the channel receives. The code holds until PGOOD falls. Offsets beyond the DAC's reach end at code 0 or 63.

The trim logic is placed and routed by the kit's stock flow and timed at its slow and fast libraries with a 5 % derate (flow rows of the results table). Its constraints, the slack at each library and the trim run on the routed netlist are given in the trim logic document, sections Stock flow and Gate-level trim.

Model
-----

The Python model of the channel (ccii/model.py) holds a few parameters fitted to the transistors at one corner.

=====================================  ======================================================================
Quantity                               Model
=====================================  ======================================================================
X port                                 Z_X = R0 + (jwL || Rp || 1/(jwCp))
share of the transducer current        i_X/i_source = Z_T/(Z_T + Z_X), with Z_T = 20 kohm || 10 pF
conveyor                               i_Z/i_X = G/(1 + jf/f_p)
Z node                                 i_L/i_Z = 1/(1 + jw(R_L + R_Y)C_Z), with R_Y the 100 ohm of the Y source
follower                               gain error, the magnitude of 1 - g
Z offset current                       I_os before trim, I_os + (code - 32) x 0.5 uA after it
trim search                            6 bits from the MSB from code 32, a trial bit cleared when (I_os + I_DAC) R_L exceeds the comparator offset
input-referred current noise           i_n = i_w sqrt(1 + f_c/f)
=====================================  ======================================================================

Here i_Z is the current out of the core's Z output and i_L the part of it that flows in the load. The rest charges C_Z, the capacitance at Z (the 0.5 pF that Z drives, the core's output, the DAC and the comparator input). The load returns through the Y source, so R_Y is in series with R_L for that current.

The bench ``model`` of the sign-off configuration (ccii/model_bench.py) fits these parameters at each corner from short simulations of the idle channel at code 32, with the transducer model at X and the core extracted, and writes them to model.json in its run folder. It then reads that file back and compares the model with a separate ac run of the transistors on i_Z/i_X at 1 MHz, with i_X sensed at the X pin (model_agreement row), and on i_L over the transducer current at 5 MHz in magnitude and phase (model_system_magnitude and model_system_phase rows). A failed simulation, a missing or non-finite result or a fit without a physical solution stops the bench with a non-zero exit.

==================  =====================================================================
Parameter           Simulation that sets it
==================  =====================================================================
G, I_os, R_L        DC points of the transducer current at -10, 0 and +10 uA
C_Z                 imaginary part of (i_L - i_Z)/v_Z at 1 to 5 MHz over w, least squares
f_p                 -3 dB point of i_Z/i_X against G, ac sweep from 10 MHz to 1 GHz
R0, L, Rp, Cp       Z_X at 1 and 5 MHz, which the model meets exactly
g                   least-squares slope of v_X on v_Y over 1.05 to 1.55 V, 10 kohm at X
comparator offset   the comparator bench (trip point by bisection, from both sides)
i_w, f_c            .noise at 0.3, 0.6, 1.2, 2.4 and 4.8 MHz, fitted in relative error
==================  =====================================================================

The parameters and the model's figures in the sign-off run, without mismatch. The Z_X fit error is taken at 2, 3 and 4 MHz, between the two fitted points.

.. generated by ccii/datasheet.py from make signoff on commit f7834f6: model parameters, do not edit by hand

========================================  =======  =======  =======
Figure                                    tt       ss       ff
========================================  =======  =======  =======
G                                         0.99513  0.98059  0.99292
f_p (MHz)                                 28.5     23.8     28.8
R0 (ohm)                                  44.9     61.9     50.9
L (uH)                                    3.65     3.53     4.31
Rp (ohm)                                  618      399      829
Cp (pF)                                   16.64    8.88     20.80
Z_X fit error at 2 to 4 MHz (%)           1.21     0.36     2.07
R_L (ohm)                                 3986     4445     3537
C_Z (pF)                                  0.688    0.686    0.707
comparator offset (mV)                    0.00     -0.06    0.57
i_w (pA/rtHz)                             10.55    10.12    11.52
f_c (kHz)                                 1006     959      944
follower gain error (%)                   0.54     0.55     0.52
I_os before trim (uA)                     -0.075   0.635    -0.652
trim code                                 32       30       33
I_os after trim (uA)                      -0.075   -0.364   -0.152
i_n at 1 MHz (pA/rtHz)                    14.95    14.16    16.06
i_Z/i_X at 1 MHz, model (dB)              -0.0477  -0.1779  -0.0670
i_Z/i_X at 1 MHz, transistors (dB)        -0.0450  -0.1739  -0.0521
model_agreement figure (dB)               0.0027   0.0040   0.0148
i_L/i_source at 5 MHz, model (dB)         0.085    -0.152   0.143
i_L/i_source at 5 MHz, transistors (dB)   0.127    -0.107   0.204
model_system_magnitude figure (dB)        0.043    0.045    0.061
i_L/i_source at 5 MHz, model (deg)        -16.63   -19.47   -16.33
i_L/i_source at 5 MHz, transistors (deg)  -16.52   -18.96   -16.42
model_system_phase figure (deg)           0.10     0.51     0.09
========================================  =======  =======  =======

.. end of generated model parameters

The own row offset_before_model holds the systematic I_os to -1.1 to +1.6 uA. The dac_low and dac_high rows guarantee the DAC -15.5 uA at code 0 and +15.0 uA at code 63 over the mismatch seeds, so it cancels an offset from -15.0 to +15.5 uA. The random part of I_os had a sigma of 2.31 uA over the 8 seeds at tt of the trim bench on the extracted core (sign-off run on commit 864c411), and six sigma of it, 13.9 uA, leaves that window for the systematic part.

The own row offset_after_model holds the offset that the model's trim search leaves to ±1 uA. The search stops within one 0.5 uA step of the comparator's trip point, and a systematic comparator offset of 2 mV (the comparator's sigma limit) moves that point by another 0.5 uA through the load. The planted fault tests/faults/comparator_replica_wide.patch draws the comparator's replica resistor at the kit's next width, 2.85 um, with the load's length, so the replica is about 2 kohm. The kick of the input pair then decays faster on INN than on Z. In the model bench on a patched copy the comparator offset became -8.0, -4.7 and -10.7 mV at tt, ss and ff (schematic comparator, extracted core), and the model's offset after trim -2.35, -1.08 and -3.35 uA. The offset before trim does not move, so offset_before_model still passes while offset_after_model fails at every corner.

The own rows model_system_magnitude and model_system_phase hold the model to the transistors on i_L over the transducer current at 5 MHz, the frequency of the echo-train record. The magnitude is held to the 0.2 dB of model_agreement. The phase is held to 1.3 degrees, the same 2.3 % error vector turned into quadrature. The phase error left after the Z node's pole was 1.08, 1.05 and 1.06 degrees at tt, ss and ff (model bench, extracted core). Most of it comes from the conveyor, whose i_Z/i_X lags by 5.6 degrees at 5 MHz where the single pole at the -3 dB point gives 4.5 (ac run of the bench's channel deck at tt, extracted core, outside CI).

Echo-train record
-----------------

``make echo`` fits the model at tt and runs a 200 us record through it (ccii/echo.py), sampled at 250 MHz. The transducer current holds 20 echoes, one every 10 us, each a 5 MHz cosine under a Gaussian envelope of 0.3 us sigma, falling from 10 uA to 0.1 uA (40 dB). The model's input-referred noise is a numpy sequence with the fixed seed 5, shaped to the fitted white floor and 1/f corner, and is added to the transducer current. The record passes through the port's share, the conveyor's pole and the Z node's pole, and the offset after trim is added at Z. Noise is counted in the echo band, 2.5 to 7.5 MHz.

.. generated by ccii/datasheet.py from make echo on commit f7834f6: echo train, do not edit by hand

===========================================================================  ======  ======
Figure (model, tt)                                                           Value   Unit
===========================================================================  ======  ======
largest echo at Z                                                            10.09   uA
smallest echo at Z                                                           100.9   nA
noise at Z, 2.5 to 7.5 MHz                                                   26.2    nA rms
dynamic range, largest echo over noise                                       51.7    dB
smallest echo over noise                                                     11.7    dB
offset after trim                                                            -0.075  uA
error of the noiseless echoes against i_Z = i_source, over the source's rms  -10.7   dB
whole error with noise and offset, over the source's rms                     -9.5    dB
whole error                                                                  197     nA rms
===========================================================================  ======  ======

.. end of generated echo train

The error of the noiseless echoes comes from the model's i_L/i_source at 5 MHz. The port's resonance with the transducer sets its magnitude (the function rows of the results table hold the same quantity on the transistors), and the port, the conveyor and the Z node share its phase. The whole error is mostly the offset left by the trim, which the record carries as a constant, so against an ideal conveyor the record fails by that offset. An AC-coupled receiver removes it.

.. figure:: figures/echo_train.png

   The echo-train record through the model at tt (``make echo``, model fitted to the extracted core), and its last and smallest echo against the source.
