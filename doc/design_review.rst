Design review
=============

The architecture was reviewed twice before transistor work, by reading it against the requirements and the kit's model parameters. The first review found nine faults, the second four cases. Each entry below gives the failing case as it stood in the architecture, its severity, the fix taken in the circuit or the reason for none, and the bench and row that cover it. Figures are from schematic runs of the benches named. Those of the present circuit are the ones of the README's run of ``signoff run signoff/ccii.toml``; earlier figures are marked as such.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 5 V nMOS drain cascode on the follower MF sits in the substrate with its source near 1.3 V, so its threshold rises above V_SG(MP) and MF is in triode at every corner.
     - serious
     - The native pair MJ and MFC holds F at X', so V_DS(MF) follows V_GS(MN). The op bench prints the difference, 10 to 18 mV over the corners.
     - op bench, saturation row at ss; offset and gain_error rows
   * - 2
     - The tail ratio enters v_X - v_Y with weight 4, and an uncascoded MR and an MT whose V_SD moves with Y give 4 to 9 mV of offset over the Y range.
     - serious
     - MR is cascoded at MIRC, MTR runs at the full cell current with the cascode MTRC gated from E, and MT is two copies of MTR. MTR and MT are w=6.5 l=1 so that MTRC stays saturated from ss to ff.
     - offset row at three corners; gain_error row
   * - 3
     - MP and MD see unequal V_SD over the Y range, 2 to 4 mV of offset at Y = 1.55 V.
     - serious
     - MPC and MDC share one gate, vc, from a native follower on E, so both drains follow A.
     - offset and gain_error rows
   * - 4
     - The x2 path into A passes one mirror more than the x2 path out of B, and a slow MTR node makes Z_X inductive, with peaking against the transducer.
     - serious
     - MTR at the full cell current was drawn, and the loop pairs were widened so that the inductance, which scales with 1/g_m of the loop, fell from about 5 uH to 3.7 uH at tt in an earlier run. The present circuit holds the 5 MHz gain rows, but the resonance with the transducer still rings well past the stability row. Eight attempts in two rounds are recorded in the failure log, and the stability row stays open.
     - rx, bandwidth and stability rows; the bw bench prints the system bandwidth, its peaking and the 5 MHz system gain
   * - 5
     - r_X has no designed positive term, so a seed with negative r_X can latch.
     - serious
     - RS, a res_generic_po of about 31 ohm from the X pin to X', carries no DC current. The loop devices run in weak to moderate inversion. The own row rx_real holds the real part of Zx at 1 MHz positive, and its figures are in the README's results table.
     - rx row and the own rx_real row; trim rows over 8 seeds a corner
   * - 6
     - Comparator kickback lands on Z (4 kohm) and hardly on Y (100 ohm), and leaves Z 20 to 40 mV low at the decision.
     - serious
     - INN reaches its gate through a replica of the Z node (a 4 kohm res_high_po and a 0.5 pF MIM capacitor), and the tail is weak so the kick decays before the latch decides.
     - trim_offset row; the trim bench prints the kick at Z and at the INN gate at the first strobe
   * - 7
     - The search ends within one LSB, not half an LSB.
     - moderate
     - The residual budget is one LSB (0.5 uA) plus three comparator sigmas.
     - trim_offset row
   * - 8
     - MR and MTR were missing from the noise budget and reach Z four times over.
     - serious
     - The mirror units are degenerated with res_high_po (w=10 l=1 over 1.1 kohm) and the tail reference runs at the full tail current, so MR's noise reaches Z once. The noise row is met, see the README.
     - noise row at three corners
   * - 9
     - 33 whole-circuit transients of 90 s would take 32 minutes on 2 cores before any fault.
     - moderate
     - Seeded rows run on the short trim deck (8 seeds a corner), the burst and power on the plain system deck, and the planted fault aims at the offset row, which has no samples.
     - wall time printed by .ci/run
   * - R1
     - The Z load current returned through the 100 ohm Y source lowers v_Y by 100 ohm x i_X, so the rx bench reads r_X - 100 ohm and the X port can look negative.
     - serious
     - The load and the comparator's replica return to a pin of their own, YR, and the follower input Y carries no current. The rx bench prints the signed real part beside the magnitude.
     - rx row and the own rx_real row
   * - R2
     - The core has a second state at zero current, which a fast bench ramp hides by displacement current.
     - serious
     - A start-up injector (XMSP, XMSS, XMSI) feeds MI until it conducts and then turns off. Without it a copy of the core stayed at zero current at ss. The startup bench starts from zero and ramps the supply over 1 ms.
     - startup row and the own startup_current row at three corners
   * - R3
     - An RC shunt at X' cannot meet the overshoot and 5 MHz gain rows together, and a slow step edge would hide the ringing.
     - serious
     - The step bench uses a 0.5 ns edge. No shunt is fitted, because any shunt capacitance at X raises the 5 MHz gain further while the inductance is near 4 uH; the networks tried are in the failure log. The 5 MHz gain meets its rows, the overshoot does not.
     - stability row, pending; function_typical and function rows
   * - R4
     - The rows that bind the extracted core are judged on schematics only, so routing resistance in the tail could add 1.4 mV unseen.
     - serious
     - The core is drawn (layout/ccii_core.tcl) and every row of signoff/ccii.toml runs on its capacitance-only extraction. signoff/ccii_core.toml judges the drawn core alone, with DRC, LVS and the core_offset row.
     - every row of signoff/ccii.toml; signoff/ccii_core.toml

Review of the X port and layout
-------------------------------

A second reading of the plan's X-port and layout sections found five more faults, listed here with the run or row that covers each in the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A pin network meets 20 % and the 5 MHz row only with L at or below about 1 uH and 45 to 70 pF of MIM, and its res and cap tolerances use most of the gain margin.
     - serious
     - The network was sized and simulated at tt, ss and ff (typical, high and low res and cap) with its area written down. With the present 3.9 to 5.0 uH it fails the bandwidth and function rows, so no network is fitted.
     - the sizing table in the failure log (X-port overshoot, second round); stability, function_typical and function rows at three corners; the crossings with passives against transistors
   * - 11
     - L near 1 uH needs the mirror and tail nodes about 3.7 times faster, and shrinking the mirror gates for it raises the flicker beyond the noise row.
     - serious
     - The mirror units run at low g_m through poly degeneration (w=10 l=1 over 1.1 kohm, gm/ID 4.2), which cut the noise, and the tail reference runs at the full tail current. The inductance is 3.9 uH at tt, not 1 uH.
     - noise and stability rows at three corners; the noise split in the README
   * - 12
     - Lowering L alone or Rp alone cannot reach 20 %.
     - moderate
     - Confirmed by attempt 2 of the failure log, which lowered L to 3.3 uH and raised the overshoot, because the real part of Zx fell with it.
     - the recorded attempts in the failure log
   * - 13
     - Capacitance-only extraction hides the drop along source straps, and 0.2 mV between MT and MTR uses the whole tail budget.
     - serious
     - Each mirror unit, resistor and tail unit has its own equal source connection to a wide rail tapped at the centre of its row. The layout note gives the computed worst source-to-source drop of each row.
     - the layout note; core_offset row on the extracted core
   * - 14
     - MZ and J_Z sat in ccii_output, outside the drawn matched rows, though MZ against MI sets the gain and J_Z against J the Z offset before trim.
     - moderate
     - MZ with its cascode and J_Z moved into ccii_core, and ccii_output is gone. The cell boundary now follows the matching: every device whose ratio sets a row (the mirror units and their resistors, the tail units, J against J_Z, the loop pairs) is drawn in one cell.
     - function and trim rows on the extracted core

Review of the core change
-------------------------

The core change (degenerated mirror units, the tail reference at the full tail current, faster loop pMOS, MZ and J_Z moved into the core) was written as a short note and given, with the specification, to one reviewer who had no part in it. The reviewer worked the cases below on the schematic with ``signoff sim`` and copies of the benches' decks: headroom at ss with Y at 1.05 and 1.55 V, the step with a 0.5 ns edge, noise by device, start-up from zero, and the tail ratio. The faults it found, and what was done, are listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - At the slow process and 3.0 V the offset row fails once the die is warm, 3.14 mV at 27 C in the review's schematic run (2.24 mV before the change). At 85 C the extracted core reads 4.235 mV (offset bench in the CI sign-off run on commit 1c5dad1). The tail ratio reaches -1.0 % at Y = 1.55 V, because MT comes within 8 mV of triode there and t sits 14 to 19 mV below A, and the l=0.5 cascodes let tg reach the MR to MI ratio.
     - serious
     - Not fixed. Wider tail units (w=7.5) and longer cascodes (w=80 l=1) brought the offset at ss and 85 C to 2.95 mV in a plain-ngspice copy of the offset bench, but raised the small-signal 5 MHz gain from 1.027 to 1.033, enough to put the function_typical row, which has under 1 % of margin on the extracted core, over its limit. The case is kept as an own row. Tail units of w=7.2 (H5) lower it, and it stays pending with the figure of the results table.
     - own row offset_ss_hot (ss, 85 C), pending
   * - R6
     - At the slow process, 3.0 V and 85 C the gain_error row fails (own row gain_error_ss_hot, whose figures are in the README's results table). At Y = 1.05 V with 10 kohm at X, MPC, MEC, MBC1 and MBC2 are in triode, because the degenerated units raised mir to 1.43 V while A fell to 1.88 V, which leaves MP and MPC 0.45 V.
     - serious
     - Fixed in the port change below: mirror units of w=15 lower mir, and the gain error at ss, 85 C is met on the extracted core (results table).
     - own row gain_error_ss_hot (ss, 85 C)
   * - R7
     - The op bench's device list for the saturation row was not extended with the change, and three core devices miss 150 mV at ss, Y = 1.3 V: MVS (84 mV, gated from mir), MGP (146 mV), and MVCC, which is a closed switch.
     - moderate
     - MVS is now gated from a diode of its own (MVN, fed 2 uA by MVP from the J bias) and keeps 383 mV, and MGPC is twice as wide, so MGP keeps 293 mV. The op bench reads every core device through a bench-level copy, and names the closed switch MSS and the start-up injector that it leaves out. MVCC, which it also left out as a switch, sat in triode and is removed (H5).
     - saturation row at ss
   * - R8
     - The function rows judge the in-phase part of the 5 MHz gain. The magnitudes are 1.028, 1.004 and 1.047 at tt, ss and ff (phase -10.6 to -11.6 degrees), so by magnitude function_typical is missed at tt.
     - moderate
     - The function rows now judge the magnitude, and the burst measurement prints the in-phase part and the phase under their own names.
     - function_typical and function rows; the burst measurement's tests
   * - R9
     - Attempt 1 of the X-port round (a pin network) cannot meet both the overshoot and the 5 MHz gain rows at either example size while L is 3.6 to 5.0 uH.
     - moderate
     - Confirmed with kit devices in the failure log, and no network is fitted.
     - the failure log's sizing table; stability and function rows
   * - R10
     - MTRC is in triode at ff with Y = 1.05 V (-130 mV), though its comment said gm/ID 1.8 keeps it saturated.
     - minor
     - The comment now says where MTRC leaves saturation. The offset at ff stays at 0.32 mV.
     - offset row at ff
   * - R11
     - Several figures of the change note were from scratch runs and differ from the benches by a few percent.
     - minor
     - The present figures are taken from the benches, in the README's results table.
     - none needed

The reviewer found no fault in the step (it settles to 0.03 % by 500 ns at every corner, and a 10 uA step rings alike), in the noise split (the device shares add up to 99.6 % of the total, as in the split of the README's results section), in the kit trap (only the comparator's four reset switches give negative drain noise, -2.3e-24 V^2/Hz at Z against a total of 3.7e-15), or in start-up (1 ms, 10 us and 1 us ramps, IREF held off for 30 us, and a quasi-static supply sweep up and down, with no second operating point).

Review of the X port section and the CCII- variant
--------------------------------------------------

The plan's X port section was rewritten from a probe on the schematic core, and a section on the CCII- variant was added. One reviewer with no part in them worked cases with a small-signal model of the loop and the port. Its findings are listed with what the circuit now does about each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The CCII- variant's budget counted one added branch, but the inverted output needs a pMOS copy of I + i_X and an nMOS sink of I with a reference branch of its own: 3.23 mW at tt, or 2.90 mW with the tail reference back to one unit, against 2.6.
     - serious
     - The variant's core has the pMOS copy of a tail unit (MTZ) and a 1:1 sink reference, and runs its loop at 80 uA (eight J units) to pay for the reference branch. The attempts that led there are in the failure log (CCII- output over the power and noise rows), and the power row is met (results table).
     - power row of the variant's configuration
   * - 16
     - The noise margin was quoted at tt. At ff, 16.3 pA/rtHz leaves 133 pA²/Hz, and the variant's tail trade and a 1:1 sink with its reference take it to 20.05 pA/rtHz before the pMOS pair is counted.
     - serious
     - Margins are taken at the worst corner and added in quadrature. The CCII+ keeps its noise below 16 pA/rtHz at ff after the port change, and the variant, whose output gives the tail reference a gain of 1.5 to Z, meets the row at 80 uA with its 1:1 reference (results tables).
     - noise row of both configurations at three corners
   * - 17
     - A capacitor from X' to A adds its own inductance, L_C, because A moves with i_X while X' stands still, and a faster loop does not remove it.
     - serious
     - The port change pairs it with a capacitor from X' to B, whose inductance is negative. Simulated slopes were used in sizing (see 22).
     - rx bench port fit; stability and function rows on the extracted core
   * - 18
     - With the function rows on the magnitude, the extracted tt bench needs L at or below about 3.2 uH and ff at or below 5.5 uH.
     - serious
     - The port change was sized against the rows themselves on the extracted core, where both are met (results table).
     - function_typical and function rows at three corners
   * - 19
     - The variant's step settles at -1 uA, and a bench that takes the overshoot as the maximum reads -100 % or +100 %, never the ringing. The variant also lacked the printed offset sigma.
     - moderate
     - The step bench writes its response, and ``ccii.measure step`` takes the overshoot about the settled value in the direction of the step. Its tests read 16.3 % from ringing steps of both signs with a damping of 0.5, and the variant's configuration prints offset_sigma.
     - stability row of both configurations; the measurement's tests
   * - 20
     - The variant's offset before trim gains the sink against its reference and the inverting pair, 2.6 to 2.9 uA of sigma, and six sigma exceeds the DAC as built.
     - moderate
     - The DAC meets its rows over the seeds (-15.5 and +15.0 uA guaranteed). The variant's offset before trim has a sigma of 3.3 uA over the 8 seeds at tt on its extracted core, so six sigma (19.6 uA) exceeds that reach, as the CCII+ channel's does. Every seed is trimmed, and the case stands on the pending list (trim_coverage).
     - trim_offset and offset_before_trim rows of the variant; dac_low and dac_high rows

Review of the port network
--------------------------

The port change (capacitors from X' to A and to B, lead capacitors across the degeneration resistors, and a lower mir for the warm slow corner) was written as a short note and given, with the specification, to one reviewer who had no part in it. The reviewer ran schematic decks of its own and small numerical models of the port. It made no extraction, burst, trim or mismatch run. The network of the note was changed in the light of 21 and 22.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The network of the note (CA 12.9 pF, CB 20.2 pF, 1.5 pF on five units) damps the step but leaves the 5 MHz magnitude at 1.031 at tt and 1.047 at ff, because the reactance of Z_X at 5 MHz hardly falls.
     - serious
     - Lead capacitors on the E and B sinks only, more CB and less CA, sized on the extracted core, where the function and stability rows are met together (results table).
     - function_typical, function and stability rows on the extracted core; own row zx_5mhz
   * - 22
     - The inductance relations in the note are off by about a third (CA alone adds 6.3 uH at tt against 4.7 from the formula), and lead capacitors on all five units cut the damping.
     - moderate
     - Sizes come from simulated slopes, recorded in the failure log's sizing table. The lead capacitors on the tail units MR and MR2 were dropped after they gave 74 % of overshoot.
     - rx bench port fit; stability row
   * - 23
     - Widening MT and MTR for the warm slow corner puts MTRC in triode at ff (3.9 to 6.0 mV of offset at ff, 3.6 V, 85 C).
     - serious
     - Not taken then. The op bench prints the margins at Y = 1.05 and 1.55 V at every corner, and the crossings run ff at 3.6 V and 85 C. The tail is now w=7.2, where MTRC keeps 6 mV at ff with Y at the bias (H5).
     - offset and offset_ss_hot rows; op bench; crossings
   * - 24
     - Halving the degeneration resistors costs 62 of the 133 pA²/Hz of noise room at ff. Wider units do better.
     - moderate
     - Mirror units of w=15 with the 1.1 kohm resistors, which meet gain_error_ss_hot and keep the noise row (results table).
     - noise row at ff; own row gain_error_ss_hot
   * - 25
     - CA slows start-up from the zero-current state with the supply already up: 2.41 us at ss with 12.9 pF, against the 1 us of the startup row, which the 1 ms ramp of the startup bench does not see.
     - moderate
     - A start-up case with IREF enabled 2 us after both supplies are up, so that the core starts from the reference alone with A low: 0.54, 0.42 and 0.47 us at tt, ss and ff on the extracted core (enable bench, commit ff5490d; the present figures are in the results table). The review's figures were not reproduced: a schematic copy with 12.85 pF from X' to A alone read 0.52, 0.99 and 0.36 us on that bench.
     - own row startup_enable
   * - 26
     - The bottom plates carry about 0.9 % of their capacitance to the substrate, 0.29 pF on X' for the note's network, which adds about 0.0012 to the magnitude at tt.
     - minor
     - Bottom plates of CA and CB on X', those of the lead capacitors on VSS, and no other net's wiring under the columns. The extraction counts the parasitic.
     - stability and function rows on the extracted core
   * - 27
     - The note gave capacitor area only (19,500 um²), and CA came out as 12.85 pF with whole units.
     - minor
     - Whole units throughout. The drawn core's area is a figure of the ccii_core configuration, given in the README.
     - ccii_core configuration

The reviewer found sound: the real part of Z_X stays positive from 1 MHz to 3 GHz at every corner, steps of plus and minus 10 uA ring alike, nothing slews with a 1 ns edge, and start-up on the supply ramps of the startup and system benches is untouched.

Review of the CCII- variant's output
------------------------------------

Before the variant was built, its output was written as a note (branches, the sink's 1:1 reference, the loop at 80 uA, the power at tt, the noise at ff in quadrature, the offset chain against the DAC) and given with the specification to one reviewer with no part in it. The reviewer worked cases by hand and with copies of the project's bench decks, including a variant core pieced together from the CCII+ extraction. Its findings and what the circuit now does about each are listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The tail units kept the CCII+ width at 80 uA, so at ff (3.6 V, 85 C) TG rose to 0.10 V below T, MTRC and MTRC2 left saturation at the Y bias (-46 mV) and the offset read 2.97 mV on the extracted core against 3 mV. The tail's ratio fell to 0.991, which Z- carries with a weight of 3, and r_X at ff rose to 84 ohm.
     - serious
     - MT1, MT2, MTR, MTR2 and MTZ are w=5.8 in the variant, and the offset and rx rows at ff are met with margin on the extracted core (results table). w=5.2, the CCII+ density, was not taken, because it put the offset at ss, 85 C at 3.27 mV in the reviewer's runs. The op bench's probes of the tail take the channel's own width.
     - offset and rx rows of the variant, core_offset row of its drawn core, op bench
   * - 29
     - The bandwidth row was met on the schematic only, and the variant's extraction took ff to 19.6 MHz.
     - serious
     - Found on the extracted core before the review's report as well (failure log). With the narrower tail the ff corner is no longer the slowest, and the damping network was sized again on the schematic with the bw and step benches at the corners and crossings: CB is 15 units, the E sink's lead capacitor 7.2 pF and the B sinks' 2.3 pF. The extracted core meets bandwidth, stability and the function rows at three corners (results table).
     - bandwidth, stability, function_typical and function rows of the variant
   * - 30
     - At the crossings the variant fell further behind the CCII+ than at the corners: 14.9 MHz of bandwidth at ff_hot_3v6_rc_high against 21.8 MHz, and no lead capacitor met both that bandwidth and the overshoot at ff_hot_3v0.
     - moderate
     - The network was sized with those crossings in the loop (on the schematic 22.4 MHz at ff_hot_3v6_rc_high and 14.3 % of overshoot at ff_hot_3v0). The crossings table gives the present figures, and a crossing still missed stands on the pending list.
     - make crossings on the variant's configuration; the pending list

The reviewer found sound: the loop equation and the tail reference's gain of 1.5 to Z-, the noise at every corner and crossing (18.84 pA/rtHz at most in its schematic runs of the reviewed design), the saturation row at ss with the new devices (least margin on the J units, as on the CCII+), the Z pole with MTZC's drain (under 0.03 % at 5 MHz), the load on MIRC, start-up on the ramp and with IREF enabled late, the trim's sense, the power sum, and the offset chain, whose sigma over 40 seeds of the core alone is 3.04 uA for the variant and 3.06 uA for the CCII+ (so trim_coverage applies to both alike).

Review of the channel and its records
-------------------------------------

A review of the channel read its netlists, benches and documents, and a set of cases kept apart from the project's own benches was run against it. Its findings (C) and those of the separate cases (H) are listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - offset_ss_hot was kept open for a reason that its own figures did not support, and the one fix tried was judged on a small-signal figure.
     - serious
     - Judged through the offset, gain and op benches. Four attempts are in the failure log (offset at the slow corner when warm, second round), and the row stays pending after the tail was widened (H5).
     - own row offset_ss_hot, pending
   * - C2
     - The function rows were judged on the in-phase part of the 5 MHz gain.
     - serious
     - system.gain is the magnitude of the load current over the transducer current. The system bench reads the current returned through YR, which is the current that the next stage sees, so the Z node's own pole is part of the figure.
     - function_typical and function rows; the burst measurement's tests
   * - C3
     - The model_agreement row compares the model with the gain that it was fitted to, at 1 MHz, and the model has no Z-node pole (-6.0 degrees at 5 MHz against -12.1).
     - moderate
     - The model has the Z node's pole, and two own rows compare its complex transfer at 5 MHz with the transistors.
     - own rows model_system_magnitude and model_system_phase
   * - C4
     - The offset_before_model window came from the DAC's nominal span, and the planted model fault moved a copied operating-point parameter.
     - moderate
     - The window is taken from the DAC rows' limits. The planted fault now draws the comparator's replica resistor at the wrong width, which moves the offset that the model's trim search leaves.
     - offset_before_model and offset_after_model rows; fault comparator_replica_wide
   * - C5
     - At ss and 85 C only the offset and gain rows ran, though r_X rises with heat and low supply.
     - moderate
     - The crossings run ss at 3.0 V and 85 C with rx, bw, noise, step and trim.
     - crossings
   * - C6
     - The comparator's replica matches exactly 0.5 pF at Z, while the datasheet allows up to 0.5 pF.
     - moderate
     - An own row runs the trim at 0.05 pF.
     - own row trim_offset_light_load
   * - C7
     - No corner paired VDD 3.6 V with VDD18 1.62 V or 3.0 V with 1.98 V, and the comment on XRGN claimed that mirc follows the unit drop.
     - minor
     - Both pairings are crossings, and the comment is corrected.
     - crossings
   * - H1
     - The port's in-band impedance is 160 to 205 ohm at 5 MHz, so a shunt path of a real transducer takes current away from X, and a larger transducer capacitance raises the 5 MHz magnitude.
     - moderate
     - |Z_X| at 5 MHz is printed and given in the datasheet.
     - own row zx_5mhz (printed)
   * - H2
     - The Z offset moves with VDD after the trim.
     - moderate
     - The change per volt is printed and given in the datasheet.
     - own row supply_drift (printed)
   * - H3
     - Ripple on VDD at 1 MHz reaches the input at about 1.8 nA/mV.
     - moderate
     - The rejection from each supply is printed and given in the datasheet.
     - own rows ripple_vdd and ripple_vdd18 (printed)
   * - H4
     - With PGOOD at the ramps' end the search decided before the core and DAC settled (15 uA after trim, extracted).
     - serious
     - Nine CLK cycles of wait precede the first strobe.
     - rows trim_offset_early_pgood (also at ss hot) and trim_time_early_pgood, both channels
   * - H5
     - Offset 3.29 mV at tt, 3.0 V, 85 C (MT out of saturation at Y = 1.55 V), and MVCC in triode, unread by the saturation row.
     - serious
     - CCII+ tail units at w=7.2, MVCC removed.
     - own row offset_tt_hot_3v0 and the saturation row

Review of the settling wait
---------------------------

The wait was reviewed after it was built, by a reviewer who read the note on it with the requirements, the logic, its testbenches and the benches that run it. The reviewer ran the testbenches with PGOOD swept in 1 ns steps against CLK and with other wait lengths, and ran no analog simulation. No serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The testbench raised PGOOD 13 to 89 ns after a rising edge only, so it never met the latest DONE (1.8 us) or the earliest first strobe (1.15 us).
     - minor
     - PGOOD also rises 1 ns and 99 ns after an edge, and the first strobe is held to 1.15 us.
     - logic_bench row
   * - W2
     - The search counts cycles, so DONE passes 2 us below about 9 MHz, and the datasheet gave the trim time at the bench's one PGOOD phase.
     - minor
     - The datasheet gives DONE as 1.7 to 1.8 us at 10 MHz and the trim at 10 MHz only.
     - datasheet, section Trim
   * - W3
     - The DAC settles last at the slow process, 3.0 V and 85 C, where no early power-good row ran.
     - minor
     - An own row runs the early power-good trim there in each channel.
     - own row trim_offset_early_pgood_ss_hot
   * - W4
     - With PGOOD at the end of the ramps the offset before trim was read inside the ramps.
     - minor
     - The trim and system benches read it ahead of the first strobe.
     - offset_before_trim row
   * - W5
     - The analog runs raise PGOOD 50 ns before a rising edge, so the earliest first strobe, 49 ns sooner against the ramps, is not run on transistors.
     - minor
     - None. The margin then shrinks from 0.22 to 0.17 us against the DAC's settling at the slow process, 3.0 V and 85 C (Design failures, section Trim with power-good at the end of the ramps).
     - trim_offset_early_pgood_ss_hot row at the bench's phase

The reviewer found sound: the counter's width, reset and stop at nine, the six strobes and none during the wait or after DONE, PGOOD drops and glitches and a stopped CLK during the wait, and every measurement window of the trim, system, drift and block benches after DONE.

Review of the vc sink change
----------------------------

The removal of MVCC and of the cores' VBNC port was written as a short note and given, with the specification, to one reviewer who had no part in it. The reviewer ran the op, offset, gain, rx, bw, startup, enable and step benches on the schematic of a copy with MVCC removed, at tt, ss and ff, at the slow process and 85 C, and at the fast process, 3.0 V and 85 C, and ran the layout script with Magic's calls stubbed. It made no extraction, trim, noise, system or mismatch run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The planted fault of the note, MKC gated from mir, can't be drawn, because the mir riser collides with the mk riser, so its fault run would fail.
     - serious
     - MKC is gated from e, the gate of the Z source cascode MTZC, which is drawn and reads -274 mV at ss on the extracted CCII- core (``signoff sim signoff/ccii_minus.toml op --corner ss`` on a patched copy of commit 66145d1).
     - fault sink_cascode_e against the saturation row
   * - V2
     - The note left out the DAC bench's bias instance, the layout script's MVCC cell and the move of MVS's drain to vc, the documents that name VBNC, and the reason of XRVBNC, which no longer separates two pins.
     - minor
     - All are edited. XRVBNC is removed, and MS1C and MS4C are gated from IREF.
     - dac rows; LVS of both cores
   * - V3
     - The op bench's probe of MKC has its gate on mirc, so it reads MKC wrongly under a gate fault.
     - minor
     - None. MK, which such a fault presses into triode, is read as drawn.
     - saturation row
   * - V4
     - The note's figures are from the schematic, and MJS kept only about 3 mV over the limit on the extracted core.
     - minor
     - The pending rows left the list with the extracted sign-off run.
     - saturation row

The reviewer found sound: MVS alone as the vc sink (274 mV of margin at ss with Y at 1.05 V, 280 mV in the CCII- core), MPC and MDC on the unchanged vc, the offset, gain, r_X, bandwidth, start-up and step, which match the committed core within 0.001 mV, 0.01 ohm and 0.1 MHz, and keeping the cascode line of MS1C and MS4C inside the bias distributor.
