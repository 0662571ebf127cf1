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

The review of the core change ran the offset and gain benches at the slow process and 3.0 V above the locked 0 C (``signoff sim signoff/ccii.toml offset gain --corner ss --at temp=85``), and both cases now run as own rows. On the extracted core at 85 C the offset reads 4.235 mV against 3 (offset bench in the CI sign-off run on commit 1c5dad1), and the gain error is over its 1.5 % (own row gain_error_ss_hot in the README's results table), where the circuit before the change read 2.24 mV and 0.65 %. The tail ratio is -1.0 % at Y = 1.55 V, because MT comes within 8 mV of triode and t sits 14 to 19 mV below A (MTRC at l=0.7 sees a larger drain voltage than MP), and at Y = 1.05 V the raised mir (1.43 V) leaves MP and MPC only 0.45 V. Wider tail units and longer cascodes fix the offset in a plain-ngspice copy (2.95 mV) but raise the 5 MHz gain over the function_typical row. The two cases are own rows on the pending list.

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

Mirror cascodes short of margin at the slow process, warm
---------------------------------------------------------

At the ss_hot_3v0 crossing (slow process, 3.0 V, 85 C, typical passives) the op bench reads a least saturation margin of 59.7 mV at the Y bias, against 150 mV for the saturation row and 157.4 mV at ss_cold_3v0 (``make crossings`` on commit 72ef5c9, extracted core). MEC and MBC keep 60 and 61 mV, and MRC and MRC2 81 mV. In a copy of that run's op deck, MIRC rises from 1.78 V at 0 C to 1.87 V at 85 C and the cascodes' gate-source voltage falls by 41 mV, so their sources rise by 134 mV, while E and B, which the native followers hold below Y, rise by 64 mV. The cascodes lose 70 mV of drain-source voltage as their saturation voltage grows. The specification states the saturation row at 3.0 V, slow, 0 C, and the crossings hold it at every crossing of the slow process. No fix was made, and the case is on the pending list.
