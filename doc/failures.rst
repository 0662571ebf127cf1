Design failures
===============

Each entry gives what was seen, its cause and the fix. Figures come from schematic simulation of the project's benches at the corner named, run through ``signoff sim signoff/ccii.toml BENCH --corner C`` or in plain ngspice on a copy of the bench. The noise contributions are the per-device summary of the noise bench's ``.noise`` run at tt.

Mirror cascode gate too low
---------------------------

The first MIRC generator put the bottoms of the nMOS mirrors into triode at every corner. The weak diode that makes MIRC was too strong for its 6 uA. It was lengthened to w=1 l=3 and fed 12.5 uA from the J bias, which leaves each mirror bottom about 0.2 V above its saturation voltage at tt.

J cascode in triode at ss
-------------------------

With J drawn as w=16 l=1 (gm/ID about 3.5) and its cascode gate VBPC from a w=1 l=4 diode, the op bench showed the J cascode 11 mV into triode at ss, 0 C, 3.0 V. The two devices needed more than the 1.23 V between VDD and H. J, J_Z and their cascodes were widened to w=32 (gm/ID about 5) and the VBPC diode shortened to l=2, which gives 157 mV of margin there.

Parameter named ln
------------------

A bench parameter named ``ln`` made ngspice evaluate expressions wrongly, because the name clashes with its ``ln()`` function. The parameter was renamed.

Tail cascode in triode at ff
----------------------------

With MTR and MT at w=4 l=0.5, MTRC sat 196 mV into triode at ff and the offset at Y = 1.05 V reached -6.5 mV. The cascode has V_SD(MTRC) = V_SG(MTR) - (VDD - A), and VDD - A grows from 0.82 V at ss to 1.53 V at ff while V_SG(MTR) does not follow the supply. The tail devices were redrawn as w=6.5 l=1, which keeps 171 mV of margin on MT at ss and, with the lower Early effect of the longer channel, holds the offset within 2.2 mV over the Y range at all three corners.

Bias distributor stuck at zero current
--------------------------------------

The operating point converged, but in the trim bench, which starts from a supply ramp, the whole channel drew only the 10 uA reference. VBNC came from a pMOS branch gated by VBP, and VBP needed VBNC for the cascode of its own sink, so the distributor had a second state with no current. VBNC now comes from the top of a two-device stack on IREF, so every branch starts from the reference alone.

Core without its start-up injector
----------------------------------

With the injector XMSI taken out of a copy of the core, the startup bench (1 ms ramp, no initial current) showed the core at 60 uA and X 0.97 V away from Y at ss, and 100 us late at tt. This is the zero-current state of the loop. The injector in the core feeds MI until MI conducts, and the startup row and the startup_current row now run from that state at every corner.

Comparator hysteresis and kickback
----------------------------------

The SR latch was first driven straight from the StrongARM nodes, whose loading then depended on the stored state, and gave 0.5 mV of hysteresis and 0.7 mV of offset. Equal buffer inverters now drive a NAND latch. A strong tail (w=20 l=0.5) left 170 to 250 mV of common-mode kick undecayed through the 4 kohm at the decision, so that 1 % of replica capacitance mismatch moved the threshold by about 1 mV. The tail is now weak (w=1.2 l=2), which costs delay. At 1 mV of overdrive the decision takes 14.6 ns at tt, 22.3 ns at ss and 12.6 ns at ff (comp_delay_ns of the block bench benches/blocks/comparator.sp, run in plain ngspice with the device models, supply and temperature of each sign-off corner, on the schematic of commit 75c09a9).

DAC sink cascode gate
---------------------

A single weak triode device under the sink cascode diode left the 16 uA sink at V_DS 0.18 V against its 0.36 V saturation voltage. Four such devices in series raise the sink drains to 0.45 V. The DAC's noise into Z was then 3.7 pA/rtHz at 1 MHz, against about 1.5 in the budget, because its 4 uA reference is mirrored four times. The rebuilt DAC (section DAC full scale outside its rows) brought it to 3.4 pA/rtHz.

Logic co-simulation
-------------------

The d_cosim vectors map their first node to the most significant bit, so pgood and clk were first swapped and the code stayed at 32. ngspice 45 runs the analysis a second time when a deck has netlist ``.meas`` lines and a ``.control`` block, and the second run recreates d_cosim with no ports. Every measure now sits in ``.control``, and values it needs come in by ``.csparam``.

Search reset released at its own clock edge
--------------------------------------------

The first search logic reset its registers asynchronously from the synchronizer output, so that reset was released by a flop at the same clock edge at which the search registers sample, a recovery hazard once the logic is mapped to cells. This was found by reading the RTL, not in simulation. The search registers now take the asynchronous reset from PGOOD only and are held in reset synchronously until the synchronizer output rises. The block bench of the trim logic still ends on its target codes (45, then 12 after a second power-good) with DONE 0.85 us after PGOOD.

Vectors that hide parameters
----------------------------

In the system and startup benches, a saved node named vdd or vdd18 created a vector of that name, which hid the ``.csparam`` of the same name, and the threshold measures failed. The supplies are now read from the parameters only.

J at 89 uA instead of 100 uA
----------------------------

J and J_Z were drawn as one w=32 device mirrored from a w=3.2 bias device at the same V_SD, and carried 89 uA instead of 100 uA, because the kit's model has a width dependence that a plain W ratio does not follow. The loop then ran about 11 % below its design current. J and J_Z are now ten copies of the bias unit each, and the op bench reads 99.6 uA at tt.

Inductive X impedance
---------------------

In an earlier run the rx bench first showed Zx(1 MHz) = 37 + j32 ohm at tt, about 5 uH, which resonates with the transducer's 10 pF near 22 MHz. The system bench read a 5 MHz gain of 1.027 at tt against 1.02, and the step bench 58 to 64 % of overshoot against 20 %. A first-order analysis of the loop gives Z_X' = s (3 tau_M + 4 tau_T) / g_m, with tau_M the MI node and tau_T the tail node tg. Capacitance added at each node showed tg as about 80 % of the inductance, because MTR runs at gm/ID of about 1.8 to keep MTRC saturated at ff. Five attempts were made. The fifth brought the 5 MHz gain within its row, and the overshoot stays open:

1. Mirror units of w=10 l=0.5 instead of w=20 l=1 lowered the inductance to 3.3 uH, but the noise rose to 61 pA/rtHz (flicker) and the offset and r_X grew.
2. The tail was resized (w from 3 to 24, l from 0.5 to 2) and MTRC shrunk or shortened. The inductance barely moved, or t no longer equalled A and the offset reached 14 mV, and a tail at l=0.5 raised the noise to 28.7 pA/rtHz.
3. A capacitor at the MI cascode node (mi), or at the tail cascode source (t), gave phase lead and cut the inductance in AC, but the step bench oscillated from about 600 fF at mi and 1 pF at t up, and smaller values left the resonance less damped.
4. The B sink was fed through a copy of the tail, to match the lags of the two x2 paths. The inductance fell to 3.6 uH, and the step bench oscillated.
5. The inductance scales with 1/g_m of the loop, so MP, MD and MTRC were widened to w=200 and each native loop device doubled, and J was rebuilt from bias units so that the loop runs at 100 uA. Zx(1 MHz) fell to 35 + j23.5 ohm (3.7 uH), the system bench reads 1.016 at tt, and the step bench still reads 61 % of overshoot at tt.

Current noise
-------------

In an earlier run (the circuit before the degenerated mirrors) the noise bench read 26.4 pA/rtHz at tt against 20. Input-referred at 1 MHz, the largest terms were MR (17.8 pA/rtHz, which reached Z through the 1:2 tail twice over), MI (9.5), each MB unit (8.3), MZ (8.2) and MTR (5.8), nearly all of it the flicker noise of the undegenerated w=20 l=1 mirror units. The mirror units are now w=10 l=1, each over its own 1.1 kohm res_high_po, which divides their flicker by about 1 + gm R and keeps the mirror pole near that of the old unit, and the tail reference runs at the full tail current (MR doubled, MT against MTR 1:1), so that MR's noise reaches Z once. The per-device split of the present circuit is in the README's results section, and its noise figures are in the results table. On the way there:

- Units of w=20 l=1 over 1.5 kohm gave 15.2 pA/rtHz at tt but raised the X-port inductance from 3.7 to 4.9 uH, and the 5 MHz gain (small-signal, real part) to 1.040, which the function_typical row would not hold.
- With the degeneration, the w=20 l=1 cascodes left MEC and MBC 64 mV from triode at tt. The cascodes became w=40 l=0.5, and the MIRC diode got a resistor of the same material under it. That resistor carries only the diode's few microamps and drops 12, 13 and 11 mV at tt, ss and ff against the units' 111, 122 and 99 mV (operating point of the noise bench's deck, schematic, commit 75c09a9), so MIRC follows about a tenth of the units' change over the res corners.
- The vc follower's sink MVS, degenerated like a unit, sat in triode (-17 mV at ss), because vc is only about 0.4 V above ground. It became a plain device without degeneration, and is now w=4 l=1, gated from a diode of its own (section MVS and MGP short of their margin).
- MPC at w=20 l=0.5 raised the real part of Zx from 47 to 74 ohm at tt, because MIR now moves about 3.4 kohm times the signal current and modulates MPC's source-gate voltage, and so MP's drain. MPC and MDC are w=90 l=0.7.
- Doubling the tail reference raised the power to 2.60 mW at tt against 2.6. The MIRC source was cut from 12.5 to 5 uA and the VBPC generator in the bias from 10 to 5 uA.
- The pair, MTRC and MTRC2 at l=1 left the 5 MHz system gain at 1.0205 on the system bench at tt, against 1.02. At l=0.7 the inductance falls to 3.9 uH. A w=100 l=0.5 MTRC against a w=200 l=1 MP had put t 20 mV off A (3.3 mV of offset), so every device that must match MP's source-gate voltage shares its length.

Offset and gain error at the slow corner when warm
--------------------------------------------------

The review of the core change ran the offset and gain benches at the slow process and 3.0 V above the locked 0 C (``signoff sim signoff/ccii.toml offset gain --corner ss --at temp=85``), and both cases now run as own rows. On the extracted core at 85 C the offset reads 4.235 mV against 3 (offset bench in the CI sign-off run on commit 1c5dad1), and the gain error is over its 1.5 % (own row gain_error_ss_hot in the README's results table), where the circuit before the change read 2.24 mV and 0.65 %. The tail ratio is -1.0 % at Y = 1.55 V, because MT comes within 8 mV of triode and t sits 14 to 19 mV below A (MTRC at l=0.7 sees a larger drain voltage than MP), and at Y = 1.05 V the raised mir (1.43 V) leaves MP and MPC only 0.45 V. Wider tail units and longer cascodes fix the offset in a plain-ngspice copy (2.95 mV) but raise the 5 MHz gain over the function_typical row. The two cases are own rows.

MVS and MGP short of their margin
---------------------------------

The saturation row's device list had not grown with the change, and MVS (84 mV, gated from the raised mir) and MGP (146 mV) were below 150 mV at ss without the row seeing it. MVS is now gated from a diode of its own, MGPC is twice as wide, and the op bench reads every core device.

Fully-on switches in .noise
---------------------------

The comparator's four reset switches (nfet_g5v0d10v5, fully on while the strobe is low) give nan for their thermal noise in ``.noise``, the kit trap. Their share was checked at tt on a plain-ngspice copy of the noise bench: the root sum of every finite device contribution equals the total within 0.1 %, and the switches sit on the latch nodes behind the comparator's input gates, so the noise figure is not read low. The DAC's switches at code 32 are pMOS.

X-port overshoot, second round
------------------------------

On the schematic, the port of the present circuit fits Zx = R0 + (sL || Rp) with R0 = 49 ohm, L = 3.9 uH and Rp of about 1.9 kohm at tt (rx bench, Zx = 49 + j24 ohm at 1 MHz and 244 + j620 ohm at 26 MHz); the extraction raises L, see the README. With the transducer's 10 pF, Z0 = 624 ohm and the damping ratio Z0/(2 Rp) + R0/(2 Z0) + Z0/(2 x 20 kohm) is 0.22, about 49 % of overshoot against the 53 % of the step bench. The row needs a damping ratio of about 0.46. Three attempts were made in the directions that the port analysis leaves open, each on the present circuit at tt, ss and ff, which are also the network's res and cap corners (typical, high and low). The table is the sizing table for the port. The figures are from plain-ngspice copies of the step, bw and noise benches, schematic. The 5 MHz gain is the real part of the small-signal i_Z over the transducer current, which reads about 0.016 above the system bench's burst figure at tt.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Overshoot (%) tt / ss / ff
     - 5 MHz gain tt / ss / ff
     - Bandwidth (MHz) tt / ss / ff
     - Noise (pA/rtHz) tt / ss / ff
     - Area added (um2)
   * - present circuit, no network
     - 53.2 / 48.1 / 53.5
     - 1.027 / 1.003 / 1.044
     - 97 / 95 / 80
     - 15.3 / 14.6 / 16.3
     - 0
   * - 1a. pin network 300 ohm, 60 pF
     - 18.7 / 10.0 / 26.5
     - 1.103 / 0.994 / 1.187
     - 16.1 / 15.8 / 14.5
     - 17.9 / 17.4 / 19.0
     - 29,700 of MIM
   * - 1b. pin network 600 ohm, 31 pF
     - 21.2 / 15.2 / 26.4
     - 1.073 / 1.010 / 1.124
     - 24.2 / 25.0 / 20.9
     - 16.4 / 15.7 / 17.4
     - 15,300 of MIM
   * - 1c. pin network 1 kohm, 20 pF
     - 27.5 / 23.2 / 29.8
     - 1.056 / 1.008 / 1.094
     - 32.2 / 33.9 / 26.8
     - 15.9 / 15.2 / 16.9
     - 9,900 of MIM
   * - 2. wide-swing tail
     - 62.7 / 57.6 / 68.6
     - 1.048 / 1.026 / 1.077
     - 120 / 125 / 107
     - 16.9 / 16.2 / 17.9
     - about 200
   * - 3a. wide-swing tail, 600 ohm, 31 pF
     - 27.9 / 21.7 / 37.0
     - 1.108 / 1.053 / 1.175
     - 27.0 / 28.9 / 24.1
     - 18.1 / 17.5 / 19.1
     - 15,500
   * - 3b. wide-swing tail, 300 ohm, 60 pF
     - 24.3 / 14.6 / 36.5
     - 1.163 / 1.067 / 1.280
     - 17.9 / 18.1 / 16.6
     - 19.9 / 19.4 / 21.0
     - 29,900

1. A damping network on the pin side of RS, a res_generic_po in series with an array of 30 x 30 um MIM units to VSS, sized from the port fit. It brings the overshoot to the row at tt and ss only with 300 ohm and 60 pF, and then the bandwidth falls to 16 MHz, because the network shunts the transducer current ahead of the pin where i_X is sensed, and the 5 MHz gain reaches 1.10 to 1.19, because the capacitor resonates with the port's 3.9 to 5.0 uH. The analysis required L at or below about 1 uH for such a network. The lowest inductance reached on this circuit was 3.3 uH (attempt 2), and the mirror speed that 1 uH needs would undo the noise fix.
2. A change to the loop, a wide-swing cascoded tail: MTR and MT (w=60 l=0.5, gm/ID about 7) keep equal source-drain voltages through cascodes gated from a bias diode, so the tail diode no longer runs at the gm/ID of 1.8 that keeping MTRC saturated at ff forces on it. The inductance fell to 3.3 uH at tt, but the real part of Zx fell with it (34 ohm), the current gain rose by 1 % from the cascodes' unequal drain voltages, and the overshoot grew to 58 to 69 %. A feed-forward capacitor from B to the tail gate, tried first, loaded the tail gate and cut the bandwidth to 7 MHz.
3. The two together. The lower real part of the faster loop leaves less damping for the network, so every figure is worse than with the network alone. The startup bench with network 1b in place on the present circuit reads 0 us at tt, ss and ff (701 to 711 uA at the end of the ramp), so a network does not stop the core from starting.

No attempt meets the stability row without failing the bandwidth or the function rows, so the present circuit carries no network and the row stays open; its figures are in the README.

X-port overshoot, third round: capacitors inside the loop
---------------------------------------------------------

The third round put the damping inside the loop instead of at the pin. A capacitor CA from X' to A carries the high-frequency part of i_X past MN and MD, a capacitor CB from X' to B offsets the inductance that CA adds, and lead capacitors across the degeneration resistors speed up sink units. Every capacitor is an array of 30 um MIM units. The table is the sizing table of the port for this round. Each line was run through ``signoff sim signoff/ccii.toml step bw rx noise system --corner tt,ss,ff --schematic`` on a copy of the project at commit 81352f7 with only the core changed, except the last line, which is the sign-off configuration's extracted core on commit 774e89f, before J and J_Z were redrawn (the present figures are in the README's results table). The magnitude and phase are those of the system bench's 5 MHz burst, L is the rx bench's inductance at 1 MHz, and Rp is the real part of 1/(Z_X - R0) at 26 MHz, inverted. Power is the same on every line because no branch changed (2.575, 2.321 and 2.828 mW at tt, ss and ff).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Overshoot (%) tt / ss / ff
     - 5 MHz magnitude tt / ss / ff
     - Phase (deg) tt / ss / ff
     - L (uH) tt / ss / ff
     - Rp (ohm) tt / ss / ff
     - r_X (ohm) tt / ss / ff
     - Bandwidth (MHz) tt / ss / ff
     - Noise (pA/rtHz) tt / ss / ff
     - MIM area (um2)
   * - A. CA 12.9 pF, CB 20.2 pF, 1.5 pF on ME, MB1, MB2, MR and MR2
     - 18.3 / 15.6 / 18.4
     - 1.024 / 0.996 / 1.040
     - -11.7 / -12.5 / -12.4
     - 5.16 / 4.39 / 6.62
     - 462 / 382 / 553
     - 62.6 / 79.2 / 66.2
     - 78.9 / 76.1 / 66.5
     - 15.39 / 14.63 / 16.39
     - 19,980
   * - B. CA 18 pF, CB 21.6 pF, 4 pF on ME, MB1 and MB2 only
     - 3.1 / 2.0 / 4.9
     - 1.001 / 0.958 / 1.024
     - -19.6 / -22.3 / -18.3
     - 9.46 / 9.02 / 10.71
     - 231 / 156 / 328
     - 86.1 / 101.7 / 90.1
     - 24.0 / 19.3 / 28.9
     - 15.43 / 14.68 / 16.42
     - 25,875
   * - C. CA 10.8 pF, CB 43 pF, 2.9 pF on ME, MB1 and MB2
     - 9.9 / 4.6 / 16.6
     - 1.003 / 0.970 / 1.021
     - -14.8 / -17.3 / -13.5
     - 2.34 / 2.22 / 2.46
     - 383 / 271 / 530
     - 51.7 / 72.5 / 47.9
     - 30.5 / 24.9 / 35.0
     - 15.41 / 14.66 / 16.41
     - 31,330
   * - D. as C with 9 pF, 36 pF and 2.45 pF, mirror units w=20
     - 10.0 / 5.0 / 16.3
     - 1.004 / 0.977 / 1.019
     - -15.8 / -18.3 / -14.5
     - 3.22 / 3.16 / 3.53
     - 396 / 286 / 547
     - 47.7 / 64.3 / 45.4
     - 29.0 / 24.1 / 32.9
     - 14.79 / 13.97 / 15.93
     - 26,180
   * - E. CA 9 pF, CB 36 pF, 2.3 pF (30 x 38 um) on ME, MB1 and MB2, mirror units w=15
     - 11.8 / 6.3 / 18.1
     - 1.006 / 0.979 / 1.020
     - -14.8 / -17.1 / -13.6
     - 2.88 / 2.80 / 3.15
     - 419 / 305 / 570
     - 48.2 / 66.0 / 45.5
     - 32.1 / 26.7 / 36.1
     - 15.14 / 14.33 / 16.23
     - 25,920
   * - E, extracted core
     - 12.4 / 7.1 / 17.9
     - 1.011 / 0.980 / 1.027
     - -16.6 / -19.0 / -15.8
     - 3.67 / 3.49 / 4.16
     - 444 / 328 / 589
     - 52.6 / 70.9 / 51.6
     - 26.5 / 23.9 / 26.0
     - 15.09 / 14.31 / 16.15
     - 25,920 (drawn core 77,879)

A damps the step but leaves the magnitude where it was, because the reactance of Z_X at 5 MHz hardly falls. The lead capacitors on the tail reference units MR and MR2 cut the damping: on their own they gave 74 % of overshoot at tt. On the E and B sinks alone they lower L and add damping, and B shows that too much of them overdamps the port, so that the bandwidth and r_X fail at ss. Along C, D and E more CB lowers the magnitude and raises the overshoot, more CA does the opposite, and a larger lead capacitor lowers both at the cost of bandwidth. C meets every row on the schematic, but an estimate of the extraction (70 fF on mir and 105 fF on tg, the figures of the drawn core before this change) took its bandwidth at ss to 22.2 MHz. Mirror units of w=20 lower the gain error at the slow corner when warm and raise L. E is the present circuit. Its extraction adds about 0.8 uH and 0.005 of magnitude at tt, and each of the stability, function and bandwidth rows keeps a margin of 2 to 4 points, 0.009 and 3.9 MHz at its worst corner. The generator's limit of 30 um on a side was raised to 38 um for the lead units, which stays inside the kit's rule that flags any capm shape surviving a 20 um shrink.

Port capacitor layout
---------------------

The first draw of the capacitor columns failed DRC in both decks (metal4 spacing, two places in KLayout and eight in Magic), because the extensions of the A and B tracks were drawn 1 um wide beside tracks 0.5 um wide at a 1 um pitch. Each extension now keeps the width of its own track. The lead capacitors at 30 by 34 um then failed LVS (area 900 um2 in the layout against 1020 in the schematic), because the kit's generator clamps a side to its default maximum of 30 um without a message. The script raises that maximum to the drawn length, which stays inside the kit's capm rule. Both were seen in ``signoff run signoff/ccii_core.toml --only drc,lvs,pex`` on the working copy of commit 774e89f.

Offset at the slow corner when warm, second round
-------------------------------------------------

With the capacitors of the port in place, the op bench, which now reads the margins at Y = 1.05, 1.3 and 1.55 V, shows two separate causes at ss, 3.0 V, 85 C on the extracted core (``signoff sim signoff/ccii.toml op --corner ss --at temp=85``). At Y = 1.05 V the cascodes of the E and B sinks, MEC and MBC, sit 136 to 138 mV in triode, because their gate mirc is common to every cascode and e and b fall with Y. At Y = 1.55 V the tail MT is 67 mV in triode and MTR 45 mV. At the same point the offset at the Y bias is already 2.31 mV. Four attempts have been made on the row:

1. Wider tail units and longer cascodes (the first round, plain-ngspice copy): 2.95 mV, but the 5 MHz gain rose over the function_typical row, and a later check of widening MT and MTR found MTRC in triode and 3.9 to 6.0 mV at ff, 3.6 V, 85 C.
2. Mirror units of w=15 instead of w=10, which lower mir and give MPC room at Y = 1.05 V: the gain error at ss, 85 C fell from 1.75 to 0.89 % (extracted, gain_error_ss_hot met), and the offset from 4.24 to 4.14 mV (extracted, offset bench).
3. The mirc diode MGN at w=0.7 instead of w=0.5, which lowers mirc by about 0.1 V: MEC and MBC leave triode at Y = 1.05 V (17 mV of margin at ss, 85 C), but the units below them then hold the saturation row at ss, 0 C to 127 mV against 150, and the offset at ss, 85 C stays at 3.96 mV (schematic, offset bench), with 2.28 mV of it already at the Y bias. It is not taken.

4. A cascode MTRCC under each MTRC, gated from vc as MPC is and sized as MPC, so that MTRC sees the drain voltage of MP and t sits at A. The schematic op bench at ss, 85 C had shown the cause at the Y bias: t 19 mV below A, MT carrying 0.41 % less than MTR, and a tail error of -0.86 %, which reaches the offset with a weight of four. On the extracted core the offset fell to 1.57 mV at ss, 85 C and 1.11 mV at ss (offset bench), but at ff, 3.6 V the tail gate tg sits above the reach of the cascode, MTRCC is 199 mV into triode at Y = 1.3 V and MTRC 16 mV, and the port changed there: L of 6.6 uH, r_X of 70.6 ohm and 20.5 MHz of bandwidth at ff, and a 5 MHz magnitude of 1.021 at tt against 1.02. A wider MTRCC (w=200 and w=400, schematic) made ff worse (8.1 and 12.7 uH), and narrower MT and MTR (w=5 and w=4), which lower tg, put MT deep in triode at ss, 85 C (2.89 and 10.4 mV). It is not taken. The cascode needs a gate that follows VDD at the fast corner, which changes the bias of the loop.

Most of the offset sits at the Y bias itself (2.3 mV at ss, 85 C against 0.7 mV at tt), so the range ends are not the whole cause. The rest is the headroom of a 3.0 V supply for two stacked cascoded sinks under a native follower at the low end of the Y range and for the tail at the high end. A separate cascode bias for the E and B sinks, or a tail that does not need MTRC at the V_SG of MTR, are the next steps, and both change the loop's matching, so the row stays on the pending list. The tail was later widened, which lowers the offset there (section Offset at 3.0 V and 85 C, third round).

Random Z offset against the DAC's reach
---------------------------------------

The trim bench on the extracted core (``signoff sim signoff/ccii.toml trim --corner tt,ss,ff``) spreads the Z offset before trim over -5.7 to +8.6 uA across its 24 seeds, with a sigma of 4.6 uA over the 8 seeds at tt, so six sigma is well beyond the 15 uA that the dac_low and dac_high rows guarantee each way. Every seed run is still trimmed to within 1.3 uA. A mismatch run of the units alone in plain ngspice (40 seeds, tt) gave 1.59 uA of sigma for J_Z against J with ten w=3.2 l=1 units each, and 0.90 % for MZ against MI, of which the unit resistors (1.4 % sigma a unit in the kit's model, 40 seeds at tt, plain ngspice) bring about a third through the degeneration. J, J_Z and the J unit of the bias were redrawn as w=6.4 l=2 sources, which halves the first part (0.76 uA) and lowers the noise at ff from 16.15 to 15.90 pA/rtHz, with the cascodes, MGP and MVP kept at their currents. The trim bench's spread moved only from 4.59 to 4.46 uA over the same seeds at tt, so the larger part lies in the mirror ratios that reach Z with a weight of two (the B sink and the tail against MI). Those units set the port's speed, and the case stays on the pending list.

DAC full scale outside its rows
-------------------------------

The dac bench (``signoff sim signoff/ccii.toml dac --corner C -j 3``, schematic, 8 seeds) read code 0 from -16.22 to -14.91 uA and code 63 from 14.35 to 15.96 uA at tt, with sigmas of 0.44 and 0.47 uA, and -14.76 and 14.18 uA at worst at ss, against -16.5 to -15.5 and 15.0 to 16.0 uA. The DAC's 8 uA reference was a copy of the bias diode XMR0 (w=4 l=2) by XMS4 (w=3.2 l=2), which scales all 31.5 uA of sources and the 16 uA sink together. In operating-point copies of the bench over the same seeds this copy had 2.2 % of sigma (gm/ID 6), and the two-unit sink input (w=1.2 l=4) added 1.7 % on the sink. A systematic error took part of the window at ss. Without mismatch (``--samples 0``) the bench read -15.86 and 15.35 uA there, because XMS4 differed from XMR0 in width and drain voltage and its copy came out 1 % low.

Two attempts were made. Their sigmas are from operating-point copies of the bench at codes 0 and 63 in plain ngspice over seeds 1 to 40 at tt (schematic), which give the same currents as the bench's slots.

1. The n0 mirror of the bias was rebuilt from one unit, w=4.8 l=12 at 2 uA (five for XMR0, five for XMS1, four for XMS4), and the sink input and sink units became w=3.6 l=12 at 2 uA. The sigma fell to 0.145 uA at code 0 and 0.155 uA at code 63. The reference copy was then within 0.4 % and the sink input within 0.5 %, and the largest part left was the 4 uA sink copy against the pMOS reference diode (0.7 %).
2. In addition, every pMOS unit of the DAC (reference diode, sources, sink copy and cascode gate) went from two w=1.6 l=4 devices in series to two w=1.6 l=8, which doubles its area and lowers its gm/ID from 4.9 to 3.3. The sigma is 0.10 uA at both codes over the same 40 seeds. A unit of two l=12 devices would leave XMS4C 34 mV of margin at ss, against 168 mV with l=8.

The second attempt is the present circuit. Its dac bench figures (schematic) are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, 8 seeds (uA)
     - Code 63, 8 seeds (uA)
     - Worst step error (uA)
     - Codes 0 and 63 without mismatch (uA)
   * - tt
     - -16.12 to -15.84
     - 15.46 to 15.60
     - 0.086
     - -16.02 and 15.51
   * - ss
     - -16.09 to -15.78
     - 15.41 to 15.55
     - 0.090
     - -15.98 and 15.47
   * - ff
     - -16.14 to -15.89
     - 15.50 to 15.63
     - 0.078
     - -16.05 and 15.55

The J bias is now made of the same units as the diode and carries 9.99 uA at each corner, where the w=4 l=2 copy gave 9.94 to 9.96 uA. The whole channel (extracted core) therefore runs slightly closer to its design current. At tt the supply power rose from 2.565 to 2.574 mW (system bench) and the noise fell from 15.25 to 15.19 pA/rtHz (noise bench), with the DAC's part at Z falling from 3.7 to 3.4 pA/rtHz (per-device summary of a plain-ngspice copy). At ss the op bench's saturation margin fell from 162.3 to 157.4 mV, on MJS, because VBPC rose by 5 mV. The trim bench at tt (``signoff sim signoff/ccii.toml noise trim --corner tt -j 3``) reads at most 0.93 uA after trim. The added instances change the mismatch draws of every later device, so the 8 seeds' offset before trim now spreads with a sigma of 3.46 uA instead of 2.31 uA. Over 24 seeds (``--samples 24``) it is 2.99 uA, against 2.82 uA for the circuit before the change, so the spread itself has not grown.

Offset and gain sweeps in gmin stepping
---------------------------------------

The offset and gain benches swept the Y bias over 51 points from 1.05 to 1.55 V in a DC sweep of the whole channel. At tt and ss every point fell back from Newton iteration to gmin stepping, and one run took 87 to 142 s on one ngspice thread (table below). The kit and tool notes (Layout and flow) trace this to ITL2 and give ``.options itl2=500`` as the cure. That does not hold for this channel. A plain-ngspice copy of the ss offset run with ``option itl2=500`` in its ``.control`` block took 372 s, against 142 s without it, with all 51 points still restarted and the same offset, because the iterations at each point do not converge at all rather than run out.

Plain-ngspice copies of the ss offset run (extracted core) showed two separate problems:

- From a cold start, Newton iteration does not converge. Dynamic gmin stepping stalls at about 77 nS of gmin and fails, and true gmin stepping, which steps the gmin inside the devices, finds the point. The starting point that Newton iteration needs lies in the bias distributor and the core. Hints within 0.1 V on VBP, VBPC, VBNC, N0 and X are enough, but one more hint (on SI) breaks it again, so a ``.nodeset`` is no robust cure. The comparator's NAND latch comes out of gmin stepping at its metastable point, with OUT and its complement both at 1.262 V, but it is not the cause, because a copy without the comparator fails the same way.
- Once a point has been found by gmin stepping, Newton iteration fails at the next point, even for a step of 10 uV, and so every point starts again from zero. When the first point is found by Newton iteration instead, from hints on every node, each later point converges in a few iterations and the 51 points take 2.7 s. The two starts reach the same solution, within 0.2 uV on the comparator's floating tail node and 0.1 nV elsewhere, so what the stepping leaves behind is solver state. The likely carrier is the sparse matrix's pivot order. ngspice chooses it when an operating-point search starts and keeps it until a pivot is exactly zero, and true gmin stepping chooses it with 1 mS of gmin on every junction, where the real conductances are of the order of picosiemens. A transient chooses its pivot order again at its first time point. At ff the first point is found by dynamic gmin stepping and the old sweep ran by Newton iteration in 2 s.

Both benches now ramp the Y bias in a transient whose 51 corners are the sweep points, one a second, and read v_X and v_Y at the corners. Only the ramp's initial operating point needs gmin stepping. At ngspice's default RELTOL of 1e-3, Newton iteration stops while a node still moves by up to about 1.3 mV, which left the offset at Y = 1.3 V at 1.76734 mV instead of 1.76753 mV in a plain-ngspice copy of the ramp at ss, so the benches set RELTOL to 1e-6 for the ramp. The ramp is quasi-static. At ss a copy ramped ten times faster (0.1 s a point) moved the offset by less than 1e-7 mV and the offset at 1.3 V by 2e-6 mV.

The table gives the time of each run and the figures, from ``PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/ccii.toml offset gain --corner C --samples 0 -j 2`` on the DC sweep (commit 75c09a9) and on the ramp, with the times read from the run logs. The figures are those that signoff prints, which are the same for the sweep and the ramp. Read from the run logs and the sweep files at full precision, the offset and the offset at 1.3 V agree within 5e-8 mV, the slope within 1.1e-7 and the gain error within 1.1e-5 %. The ff corner runs at 85 C, so its 85 C rows repeat it.

==========  ==============  ==============  ============  ============  =========  =================  =======  =======
Corner      Offset sweep s  Offset ramp s   Gain sweep s  Gain ramp s   offset_mv  offset_at_bias_mv  slope    gain_error_pct
==========  ==============  ==============  ============  ============  =========  =================  =======  ==============
tt, 27 C    103             3               92            3             1.363      0.93276            0.99297  0.7029
tt, 85 C    101             3               87            3             2.1562     1.1647             0.98764  1.236
ss, 0 C     142             3               129           3             2.9018     1.7675             0.99244  0.7558
ss, 85 C    107             3               95            4             4.2809     2.5661             0.98221  1.779
ff, 85 C    2               3               2             2             0.43888    0.37408            0.99157  0.8428
==========  ==============  ==============  ============  ============  =========  =================  =======  ==============

The core's own offset row runs the same bench and reads the same 2.9018 mV at ss in 2 s (``signoff sim signoff/ccii_core.toml offset --corner ss --samples 0 -j 2``).

The other benches of the channel were run at tt and ss in the same way (``signoff sim signoff/ccii.toml op rx bw noise step startup trim system linear comparator dac --corner C --samples 0 -j 2``, 65 s and 94 s in all). None of them restarts at every point or time step. Each falls back to gmin stepping only for its operating points, and the most it costs is in the rx bench, whose four ac analyses each find the operating point again (8 s for the whole run at ss), so none was changed.

Mirror cascodes short of margin at the slow process, warm
---------------------------------------------------------

At the ss_hot_3v0 crossing (slow process, 3.0 V, 85 C, typical passives) the op bench reads a least saturation margin of 59.7 mV at the Y bias, against 150 mV for the saturation row and 157.4 mV at ss_cold_3v0 (``make crossings`` on commit 72ef5c9, extracted core), and 70.24 mV on the present circuit (crossings table). MEC and MBC keep 60 and 61 mV, and MRC and MRC2 81 mV. In a copy of that run's op deck, MIRC rises from 1.78 V at 0 C to 1.87 V at 85 C and the cascodes' gate-source voltage falls by 41 mV, so their sources rise by 134 mV, while E and B, which the native followers hold below Y, rise by 64 mV. The cascodes lose 70 mV of drain-source voltage as their saturation voltage grows. The specification states the saturation row at 3.0 V, slow, 0 C, and the crossings hold it at every crossing of the slow process. No fix was made, and the case is on the pending list.

CCII- output over the power and noise rows
-------------------------------------------

The variant's output needs a pMOS copy of I + i_X and an nMOS sink of I whose gate tracks J, and the sink's gate needs a reference branch of its own. The CCII+ channel already uses 2.573 mW of the 2.6 mW power row at tt, so every attempt below either found the current elsewhere or failed a row. Each was run on the schematic with the variant's core put in place of the CCII+ core in a copy of the project at commit 99e62ce (``signoff sim signoff/ccii.toml noise step bw rx --schematic``), and the power of attempts 1 to 3 is estimated from the core's supply current (710 uA for the CCII+ core at tt) at 3.3 V.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 15 25

   * - No.
     - Circuit
     - Power at tt, mW
     - Noise at ff, pA/rtHz
     - Outcome
   * - 1
     - loop at 100 uA, tail reference back to one unit (1:2 tail), 1:1 sink reference
     - about 2.57
     - 23.76
     - fails noise
   * - 2
     - loop at 100 uA, two-unit tail reference, 1:1 sink reference
     - about 2.90
     - 19.62
     - fails power
   * - 3
     - loop at 100 uA, 1:2 tail, 1:2 sink reference
     - about 2.41
     - 24.44
     - fails noise
   * - 4
     - loop at 90 uA (nine J units), two-unit tail reference, 1:3 sink reference
     - about 2.44
     - 20.89
     - fails noise
   * - 5
     - loop at 80 uA, two-unit tail reference, 1:2 sink reference
     - about 2.24
     - 19.56
     - 5 MHz system gain 1.020 at tt
   * - 6
     - loop at 80 uA, two-unit tail reference, 1:1 sink reference, the CCII+ damping network
     - 2.376 (system bench)
     - 18.85
     - 5 MHz system gain 1.0205 at tt

The noise comes from the output's reading of the tail. The loop gives 3 I_P = T + I_J + i_X, so the noise current i_r of the tail reference appears once in I_P, as in the CCII+ core, but MTZ is a copy of one tail unit and carries I_P + i_r/2. The reference therefore reaches Z- with a gain of 1.5, where it reaches Z+ with a gain of 1, and with the tail reference back to one unit the gain doubles to 3. In attempt 2 the tail reference gives 125 pA²/Hz at ff of the 385 pA²/Hz total, against 59 pA²/Hz in the CCII+ core. A sink reference at 1:k scales the noise power of its two devices by k. The loop current is the lever left. At 80 uA the core draws 651 uA at tt (startup bench, final_ua), and the noise falls with the current.

The lower loop current raises the X port's inductance, and with the CCII+ damping network the 5 MHz gain at tt comes close to the function_typical row's 1.02 (the bw bench's system_5mhz_gain, which reads about 0.005 above the system bench). The network was tuned on attempt 6 with the bw and step benches:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Network
     - 5 MHz system gain, tt
     - Overshoot, worst, %
     - Bandwidth at ss, MHz
   * - CA 4 units
     - 1.0144
     - 17.9 (tt)
     - 27.3
   * - CA 3 units
     - 1.0067
     - 21.7 (tt), fails stability
     - 27.5
   * - CB 15 units
     - 1.0249
     - 12.1 (tt)
     - 27.1
   * - lead capacitors 30 x 76 um
     - 0.9958
     - 5.4 (ff)
     - 19.3, fails bandwidth
   * - lead capacitors 30 x 50 um
     - 1.0138
     - 10.8 (tt)
     - 22.6
   * - CA 4 units and lead capacitors 30 x 50 um (present)
     - 1.0082
     - 12.8 (tt)
     - 22.7

A narrower output cascode MTZC (w=50 instead of 200) was also tried on attempt 4 to unload E and Z. Its source then sits higher than A, MTZ loses its drain-source voltage at ss, and the conveyed gain at 1 MHz fell by 0.69 dB there, so MTZC stays the size of MTRC.

The present network of the table above was then drawn and extracted. The extracted core read 19.6 MHz of bandwidth at ff (``signoff run signoff/ccii_minus.toml`` on commit 357075a with the variant's spice include added), against 22.7 MHz on the schematic. Moving capacitance from the B sinks' lead capacitors to the E sink's kept the 5 MHz gain and gave the bandwidth back, because the B sinks' lead sets the bandwidth and the E sink's the 5 MHz gain (E 30 x 90 um and B 30 x 38 um: 21.0 MHz at ff, extracted, commit 927a11c). The offset at ff still read 2.97 mV there.

The cause of both was in the tail. At 80 uA the tail units, at the CCII+ width, put TG within 0.10 V of T at ff, so MTRC left saturation. Narrowing the five tail units to w=5.8 brought the offset at ff to 1.74 mV and the bandwidth at ff to 30.5 MHz on the schematic, but raised the overshoot at ff to 19.1 %. The network was sized again on the schematic (bw and step benches at tt, ss and ff, in a copy of the project at commit 927a11c with the variant's core in place of the CCII+ core):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Network, tail units w=5.8
     - 5 MHz system gain, tt
     - Overshoot at ff, %
     - Bandwidth at ss, MHz
   * - CB 20, E 30 x 90, B 30 x 38
     - 1.0064
     - 19.1
     - 26.5
   * - CB 20, E and B 30 x 42
     - 1.0112
     - 19.0
     - 24.8
   * - CB 20, E 30 x 90, B 30 x 44
     - 1.0043
     - 17.5
     - 24.1
   * - CB 17, E 30 x 90, B 30 x 38
     - 1.0091
     - 16.7
     - 26.4
   * - CB 15, E 30 x 120, B 30 x 38 (present)
     - 1.0081
     - 14.8
     - 26.4

The present network reads 22.4 MHz of bandwidth at ff_hot_3v6_rc_high and at most 15.0 % of overshoot over ff_hot_3v0, ff_hot_3v6_rc_high, ss_hot_3v0 and ss_cold_3v0_rc_low on the schematic (``signoff sim crossings/ccii.toml bw step`` on the same copy). The extracted figures are in the results table and the crossings table.

Channel choice by .if
---------------------

The benches first picked the channel with ngspice's ``.if`` on a parameter from the configuration's spice include. Every bench then failed with "Undefined parameter [rrdl]" and "Cannot compute substitute" on the kit's resistor and capacitor models, and the same happened with ``.if (1 == 1)``. Any ``.if`` makes ngspice evaluate the ``.model`` lines in file order, and the kit's model files refer to parameters that the corner files define later. The include now defines the channel wrappers ``ccii_channel_core`` and ``ccii_channel_analog`` instead, ahead of the deck, and ngspice keeps a subcircuit's first definition. A wrapper defined only in the include then left the core out of the run, because signoff supplies the cells that it finds instantiated in the deck. ``benches/ccii_channels.spice`` therefore also defines both wrappers with both channels' cells in them. These definitions come second and are never simulated.

First draw of the CCII- core
----------------------------

Three faults were met while drawing the variant's core with the CCII+ script. The VBP trunk of the wider source row ran past a jc riser and shorted to it, so a trunk now steps left where it would pass a riser of another net. The A track of the four-unit CA column landed in the gap between two units and LVS found A open, so the shorter column is centred on the CB columns. With RME, RMB1 and RMB2 as neighbours in the resistor row, the tracks to the lead capacitors broke a metal4 spacing rule at each other's via4 pads, so no two of them are neighbours. Each was found by ``signoff run signoff/ccii_core_minus.toml --only drc,lvs`` and is clean in the present layout.

Trim with power-good at the end of the ramps
--------------------------------------------

With PGOOD raised at the end of the 0.5 us ramps of VDD, VDD18 and IREF, the trim missed its 3 uA in 16 of the 24 seed runs of the CCII+ channel (up to 14.94 uA at ss, codes down to 3) and in all 24 of the CCII- channel (7.9 to 15.0 uA, codes 3 to 7), on the extracted core (``signoff sim`` of the trim bench with the own row trim_offset_early_pgood, on commit d752731). The benches had raised PGOOD 1.4 us after the ramps, and the search then found a settled channel.

The search strobed its first decision 0.3 us after PGOOD. Plain-ngspice copies of the trim bench's deck on the extracted core, with the code held at 32 and the logic taken out, showed what it met there. The core's own Z current came within 0.25 uA of its final value 0.37 to 0.44 us after the ramps at tt, ss and ff (0.62 us at the slow process, 3.0 V and 85 C), after swinging by up to 136 uA. The DAC came within 0.25 uA 0.86 to 0.91 us after the ramps (0.98 us at the slow process, 3.0 V and 85 C) and added up to +12.5 uA on the way. Its IDAC node, loaded by 88 pairs of l=8 gates, is slewed by the 8 uA reference, so the sources turn on 0.3 us after the ramps. The sink then follows through its 4 uA copy, which must charge ten l=12 gates on vbn, and its cascode gate, which is charged by 0.5 uA. Early decisions therefore read Z above YR and cleared their bits.

Speeding up the DAC's bias alone would have left the first decision inside the core's own start-up, so the repair went into the search. After the synchronizer the search holds the code at 32 for nine CLK cycles before its first strobe. The first strobe then comes at least 1.15 us after PGOOD, and DONE rises at the eighteenth rising edge. The same runs then trimmed every seed of both channels within 2 us (trim_offset_early_pgood and trim_time_early_pgood in the README's results table). On the extracted core at the slow process without mismatch, PGOOD 0.2, 0.4 and 0.6 us after the ramps gave code 30 and 0.25 uA each time (``signoff sim signoff/ccii.toml trim --corner ss --samples 0 --at t_pgood=0.8u,1.0u,1.2u``). The slow process at 3.0 V and 85 C, where the DAC settles last, has an own row with PGOOD at the end of the ramps in each channel (trim_offset_early_pgood_ss_hot). With PGOOD there, the trim bench's offset before trim was first read 50 ns before PGOOD, inside the ramps, and it is now read ahead of the first strobe, in the trim and system benches alike. The system and drift benches moved their measurements 1 us later to follow the longer search.

Offset at 3.0 V and 85 C, third round
-------------------------------------

The offset bench at the typical process, 3.0 V and 85 C, which no sign-off corner ran, read 3.294 mV against 3 on the extracted core, 1.92 mV of it at the Y bias (``signoff sim signoff/ccii.toml offset --corner tt --at vdd=3.0 --at vdd18=1.62 --at temp=85`` on commit 11b93b0). With Y at 1.55 V the tail units MT sat 41 mV out of saturation there and 67 mV at the slow process, so the tail ratio moved. MTR's gate TG sits below T by the drain-source voltage of MTRC, so MTR must run at a large V_SG to leave MTRC room at ff and 3.6 V, where VDD - A is largest, and MT then has a saturation voltage of about 0.8 V where VDD - A is smallest. The case is now an own row, offset_tt_hot_3v0, in both channels. The attempts below were run with ``signoff sim`` on copies of the project, on the extracted core except where marked. The offsets are in mV, and the last column is the bandwidth at the ff_hot_3v6_rc_high crossing in MHz.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Attempt
     - tt, 3.0 V, 85 C
     - ss, 3.0 V, 85 C
     - ss
     - ff
     - tt
     - Bandwidth
   * - Before (w=6.5)
     - 3.294
     - 4.156
     - 2.817
     - 0.745
     - 0.947
     - 21.87
   * - MP, MD, MTRC and MTRC2 at l=0.5, to lower A (schematic, against 3.100, 3.828, 2.634, 0.570 and 0.961 before)
     - 3.299
     - 3.930
     - 2.743
     - 0.354
     - 1.551
     - not run
   * - MT and MTR at w=7
     - 2.821
     - 3.571
     - not run
     - 1.374
     - not run
     - 21.23
   * - MT and MTR at w=7.2
     - 2.660
     - 3.373
     - 2.352
     - 1.622
     - 0.867
     - 20.80
   * - MT and MTR at w=7.5
     - 2.446
     - 3.106
     - 2.196
     - 1.984
     - 0.837
     - 20.03
   * - MT and MTR at w=8
     - 2.149
     - 2.733
     - 1.980
     - 2.563
     - 0.792
     - 18.79
   * - CCII- tail at w=7.1 (before: 2.193, 2.831, 1.984, 1.998, 0.586 and 19.86)
     - 1.419
     - 1.853
     - 1.421
     - 3.719
     - 0.465
     - 15.49

The shorter pair lowers A but moves T further from A. A wider tail gives MT its headroom at the top of the Y range, but at ff it lowers V_SG of MTR until MTRC leaves saturation with Y at the bias, which costs offset and bandwidth there. The tail at w=8 met offset_ss_hot, and ``make crossings`` on commit 66145d1 then found the bandwidth at ff_hot_3v6_rc_high at 18.79 MHz, where the circuit before had met the row. The CCII+ tail is now w=7.2, the widest at which MTRC keeps its margin at ff with Y at the bias (6 mV). MT keeps 22 mV with Y at 1.55 V at tt, 3.0 V and 85 C, and 44 mV at ss. offset_tt_hot_3v0 is met, and offset_ss_hot stays pending with the figure of the results table. The same widening of the CCII- tail failed its offset row at ff and cut its bandwidth at ff_hot_3v6_rc_high by a fifth, so the variant keeps w=5.8 and meets offset_tt_hot_3v0 with it. The present figures are in the README's results tables.

MVCC out of saturation
----------------------

Read by the op bench like every other core device, MVCC sat 542 mV (CCII+) and 538 mV (CCII-) out of saturation at ss on the extracted cores (``signoff sim signoff/ccii.toml op --corner ss --samples 0`` on commit a1daac7). It was drawn as the cascode of the vc sink MVS, but its gate was VBNC, which the bias distributor held near 2.3 V with vc near 0.6 V, so it sat in triode in series with MVS, which alone sets the 2 uA. The op bench had left it out of the saturation row by name, as a closed switch. MVCC is removed, MVS drains into vc, and with nothing else on VBNC the line leaves the cores. The saturation margin at ss, the offset and vc move by less than 0.1 mV on the schematic.

Datasheet conditions left open
------------------------------

The datasheet gave the transducer model at X without its return, the gain error without its load, and a Y bias range of 1.05 to 1.55 V for every characteristic. The benches return the transducer to the 1.3 V bias, leave X open in the offset rows and load it with 10 kohm to the bias in the gain row, and take every other characteristic with Y at 1.3 V. A transducer returned to ground would draw DC current out of X that the channel conveys to Z, beyond the trim's reach. The operating conditions and the conditions of the characteristics now state the return, the loads of the follower rows, and the Y bias of 1.3 V with the follower rows' range. The start-up row already named its 1 ms ramp. No simulation was run for this change.
