Core layout
===========

The conveyor core ``ccii_core`` is drawn by ``layout/ccii_core.tcl``, a Magic script that places the kit's device generators (``magic::gencell``) in rows, wires them with explicit metal and writes ``build/layout/ccii_core.gds`` (``make layout``). Its bounding box is 343.1 um by 231.9 um (the GDS of ``make layout`` on commit f7834f6, read in KLayout), which gives the area in the README's results section. Every device has its own guard ring from the generator: a substrate tie ring around each nMOS and each resistor and an n-well tie ring around each pMOS, each tapped to its body net on metal. The other blocks of the channel stay schematic with their wire-load estimates.

.. figure:: figures/ccii_core_layout.png
   :width: 60 %

   The drawn core, rendered by ``make figures`` (``layout/render.py`` in KLayout) from the GDS of ``make layout``. This is the drawn layout, not a simulation. Rows run from the unit resistors at the bottom to the J cascodes at the top, and the metal3 trunks run down the left side.

Floorplan
---------

The rows are listed from the bottom. Unit cells of one row have equal size and orientation. In the resistor, mirror and cascode rows they are placed on one pitch of 3.82 um, so that each cascode half sits directly above its mirror half and each resistor midway between two mirror halves. Elsewhere they are placed 0.9 um apart, so that their pMOS wells merge into one.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Row
     - Cells, left to right
     - Matching
   * - resistor
     - dummy, RME, RMR, RMR2, RMB2, RMZ, RMB1, RMI, dummy
     - One res_high_po for each mirror unit, all in the same orientation. The resistors of units near the mirror row's centre sit near this row's centre, so no source track reaches beyond its unit's halves.
   * - mirror
     - dummy, MI, ME, MB1, MR, MZ, MR2, MB2, MB2, MR2, MZ, MR, MB1, ME, MI, dummy
     - Each unit in two halves mirrored about the row centre, so every unit has its centroid there.
   * - cascode
     - dummy, MIC, MEC, MBC1, MRC, MZC, MRC2, MBC2, the same mirrored, dummy, then MVS, MVN, MSS, MSI, MPC and MDC in wells of their own, MVC, MGN and RGN
     - Each cascode half directly above its mirror half.
   * - tail
     - MTRC, then dummy, MT1, MTR, MTR2, MT2, dummy, then MTRC2
     - MT1 and MT2 (together MT) outside MTR and MTR2, so both pairs have their centroid at the row centre. MTRC and MTRC2 are in wells tied to t.
   * - pair
     - MP, MD, MD, MP, MP, MD, MD, MP
     - MP and MD interdigitated in quarters (ABBA ABBA) in one n-well, whose rings are tied to node a.
   * - loop, lower
     - MNB, MFB, MFCB, MJB, RS
     - With the row above, MF against MN and MJ against MFC as two cross-coupled quads of natives.
   * - loop, upper
     - MF, MN, MJ, MFC
     - As the row below. The row is offset by 5 um, which moves both halves of every pair alike and keeps the quads centred.
   * - source
     - dummy, J and J_Z units in the order J Z Z J repeated five times, dummy
     - Ten units each, with both centroids at the row centre.
   * - J cascode
     - dummy, cascodes in the order of the row below, dummy, then MGP, MGPC, MSP, MVP
     - Each cascode directly above its unit.

Dummies are full cells whose terminals and ring are all on the row's supply, so LVS drops them as shorted devices. Parallel devices are merged by LVS, so the halves, quarters and the pairs MTRC, MTRC2 compare against the schematic's instances. Every device is drawn with the schematic's length, and the wide ones are split into equal parallel parts with the schematic's total width:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Schematic device
     - Schematic size (um)
     - Drawn
   * - MF, MFB, MN, MNB, MJ, MJB, MFC, MFCB
     - w=80 l=1 each
     - one cell each, 8 fingers of w=10
   * - MP, MD
     - w=200 l=0.7 each
     - four cells each, 4 fingers of w=12.5
   * - MTRC, MTRC2
     - w=200 l=0.7 each
     - one cell each, 16 fingers of w=12.5
   * - MPC, MDC
     - w=90 l=0.7 each
     - one cell each, 8 fingers of w=11.25
   * - MI, ME, MB1, MB2, MR, MR2, MZ
     - w=15 l=1 each
     - two cells each, one finger of w=7.5
   * - MIC, MEC, MBC1, MBC2, MRC, MRC2, MZC
     - w=40 l=0.5 each
     - two cells each, 2 fingers of w=10
   * - MTR, MTR2, MT1, MT2
     - w=7.2 l=1 each
     - one cell each, 2 fingers of w=3.6
   * - XRMI to XRMZ, XRGN
     - res_high_po w=1.41, l=3.6 and l=8
     - one cell each from the generator
   * - J and J_Z units, MVC, MVS, MVN, MVP, MGP, MGPC, MGN, MSP, MSS, MSI
     - as the schematic
     - one cell each, one finger
   * - XCA1 to XCA5, XCB1 to XCB20
     - cap_mim_m3_1 w=30 l=30 each
     - one generator column of five units for CA, four for CB
   * - XCLE, XCLB1, XCLB2
     - cap_mim_m3_1 w=30 l=38 each
     - one generator unit each
   * - RS
     - w=2 l=1.25
     - drawn by ``sky130::sky130_fd_pr__res_generic_po_draw`` directly

The extracted netlist keeps the drawn fingers, so its devices are binned at the finger width. RS is drawn without ``magic::gencell``, because the generator's parameter check raises l to its 1.65 um minimum, which would make RS about 40 ohm instead of 30 ohm. The drawn l=1.25 passes both DRC decks.

Wiring
------

Within a cell, the even diffusion stripes (the outer ones) are joined by one metal2 strap and the odd stripes by another, and a metal1 bar joins the top gate contacts. Each terminal rises or drops in metal3 to a metal4 track of its net in the channel next to its row. Every row names the nets that it wires to the channel below, and all its other nets go to the channel above. In each channel the tracks of the row below lie lowest, then the nets that both rows share, then those of the row above, so that risers from the two sides meet only at shared tracks. The script stops if two risers of different nets would come closer than the metal3 rules allow. Nets that still appear in more than one channel are joined by metal3 trunks just left of the rows they pass.

The nets of the X path are kept to one channel each, on tracks 0.5 um wide:

.. list-table::
   :header-rows: 1
   :widths: 15 35 50

   * - Net
     - Channel
     - Terminals
   * - mir
     - mirror to cascode
     - mirror gates from below, MIC and MPC drains, MSS gate and MSI source from above
   * - tg
     - cascode to tail
     - MRC and MRC2 drains from below, tail gates and MTRC and MTRC2 drains from above
   * - a
     - tail to pair
     - MT1 and MT2 drains from below, MP and MD sources and rings from above
   * - xi, X
     - between the loop rows
     - MN, MNB, MJ, MJB and RS
   * - e, b
     - cascode to tail, pair, between the loop rows
     - joined by trunks

Labels on metal4 mark the ports Y, X, VBP, VBPC and Z and every inner net on its first track, so the extracted netlist carries the schematic's net names. VDD and VSS are labelled on their metal5 spines.

Port capacitors
---------------

The capacitors of the X port are columns of 30 um MIM units (sky130_fd_pr__cap_mim_m3_1) to the right of the core, each column one call of the kit's generator, which joins the top plates of its units in metal4 and their metal3 bottom plates through a metal4 strip on the column's right side. CA is one column of five units and CB four columns of five. Their bottom plates are on X' through a metal4 bar under the columns, so the plates' substrate capacitance lands on X', where the transducer's 10 pF already sits, and not on A or B, which set the loop's delay. The top plates of CA meet the track of A, which runs straight out of the core, and those of CB are joined by a metal5 bar above the columns. The three lead capacitors, 30 by 38 um, sit under the resistor row with their bottom plates on the VSS rail, which is extended to them.

Each net leaves the core on its own metal4 track, which is extended past the last cell of its channel, and reaches the capacitors through a metal5 lane of its own between the core and the columns. Other nets' tracks lie in other channels or at other heights of the same channel, so no extension crosses one, and metal5 carries nothing else there. No other net runs under the columns. The capacitors carry no DC current, so they change none of the computed drops below.

Source connections
------------------

The lower end and the ring of every resistor drop to a metal4 rail 2 um wide below the resistor row, which carries nothing else and is tapped only at the row centre, by a via4 to the VSS metal5 spine. The upper end of each resistor rises to a metal4 track 1 um wide of its unit's source net (si, se, sb1, sb2, sr, sr2, sz) in the channel above, into which the sources of both halves of that unit drop. Every unit thus reaches its resistor through the same straps, risers and via stacks, and only the length of the track differs from unit to unit. The tail and J source rows each have a metal4 rail 2 um wide in the channel above them, which carries every source, dummy and ring of that row and is tapped at the row centre by a via4 to the VDD spine.

The extraction is capacitance only, so the drops are computed here from the drawn geometry, with the kit's typical metal4 sheet resistance of 0.047 ohm per square (0.0235 ohm per um of rail, 0.047 ohm per um of source track) and the design currents: 100 uA in each mirror unit and its resistor (50 uA a half), 100 uA in each of MT1, MT2, MTR and MTR2, and 10 uA in each J and J_Z unit. Along a rail, the drop at a unit is the sum, over the rail segments between the tap and that unit, of segment resistance times the current of all units beyond the segment. Along a source track, the drop of a mirror unit is the mean of the drops of its two halves, each 50 uA times the track resistance between the half and its resistor. The worst source-to-source drop is the difference between the largest and the smallest drop in the row.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Row
     - Largest drop (uV)
     - Smallest drop (uV)
     - Worst source-to-source (uV)
   * - resistor (VSS rail)
     - 62 (RME)
     - 8 (RMB2)
     - 54
   * - mirror (source tracks)
     - 58 (MI)
     - 4 (MB2)
     - 54
   * - mirror and resistor in series
     - 112 (ME)
     - 13 (MB2)
     - 99
   * - tail
     - 29 (MT1)
     - 5 (MTR2)
     - 23
   * - source (J, J_Z)
     - 43 (J, left end)
     - 3 (Z, right of centre)
     - 40

The source row was computed before the J and J_Z units became w=6.4 l=2 sources. The same method on the layout of commit 357075a gives a largest drop of 56 uV in that row. The tail ratio depends on the mean of MT1 and MT2 (23 uV) against the mean of MTR and MTR2 (11 uV). A difference delta V gives a ratio error of about 2 delta V / V_ov, and the 11 uV between them are under a tenth of the 0.2 mV that would use the whole tail budget. A mirror unit is degenerated by its resistor, so a source difference delta V changes its current by about delta V (g_m / I) / (1 + g_m R), 2.9 per volt at gm/ID 4.2 and 110 mV across the resistor. The 99 uV between ME and MB2 are then about 0.03 % of a ratio, against the 0.6 % matching of the resistors.

Verification
------------

One run of ``signoff run signoff/ccii_core.toml`` (signoff 1.6c) on this commit's layout checked DRC in the kit's KLayout deck on one thread and in Magic's full rules, LVS by Magic and Netgen against ``analog/ccii_core.spice``, and capacitance extraction. It then ran the offset testbench on the extracted core, with the other blocks as schematics through ``analog/ccii_analog.spice``. The verdict was SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Check
     - Result
     - Figures
   * - drc
     - pass
     - no violation in either deck
   * - lvs
     - pass
     - circuits match uniquely, dummies dropped; the area is in the README's results section
   * - pex
     - pass
     - the wiring capacitance is in the README's results section
   * - core_offset (at most 3 mV)
     - met
     - figures in the README's results section
   * - faults
     - pass
     - ``tests/faults/pair_well_vdd.patch`` (pair rings tied to VDD) is caught by lvs

In an earlier run, before MVN and MVP were added, the same testbench gave 1.35, 2.81 and 0.36 mV at tt, ss and ff on the extracted layout and 1.22, 2.78 and 0.32 mV on the schematic (``signoff sim signoff/ccii_core.toml offset --schematic``), so the layout adds at most 0.13 mV and the small margin at ss belongs to the circuit.

The wiring capacitance of the nets in the X path, from ``signoff extract signoff/ccii_core.toml`` on the layout before MVN and MVP were added (neither touches these nets), is listed below. It predates the port capacitors, whose columns and lanes add to xi, a and b, and the present total is in the README. The capacitance to VSS is to the substrate, and the total adds the coupling to every other net.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Net
     - To VSS (fF)
     - Total (fF)
   * - mir
     - 21.5
     - 70.7
   * - tg
     - 7.0
     - 105.3
   * - a
     - 81.5
     - 182.2
   * - b
     - 21.3
     - 141.2
   * - e
     - 23.5
     - 178.8
   * - xi
     - 24.9
     - 80.3
   * - X
     - 2.0
     - 2.8

Most of the coupling of tg is to t and e inside MTRC and MTRC2, whose drain stripes run beside their source stripes and gates over 400 um of width. Antenna and density rules were not run on this block, and no mismatch was simulated on the extracted core.

CCII- core
----------

The core of the CCII- variant, ``ccii_core_minus``, is drawn by the same script. ``layout/ccii_core_minus.tcl`` names the cell and sources ``layout/ccii_core.tcl``, which keeps its unit sizes, procedures and wiring and takes the variant's floorplan, CA count and lead-capacitor length by the cell's name. ``make layout`` writes ``build/layout/ccii_core_minus.gds`` after ``build/layout/ccii_core.gds`` and fails if either is missing. The CCII+ GDS from the shared script was compared with the one from the script before the CCII- floorplan was added, by a KLayout XOR of every layer, and no difference was found.

.. figure:: figures/ccii_core_minus_layout.png
   :width: 60 %

   The drawn CCII- core, rendered by ``make figures`` from the GDS of ``make layout`` on commit 758d58f. This is the drawn layout, not a simulation.

The loop and pair rows are those of the CCII+ core. The other rows are listed below from the bottom, in the style of the floorplan table above.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Row
     - Cells, left to right
     - Matching
   * - resistor
     - dummy, RMK, RMB1, RMR2, RMB2, RMI, RMR, RME, RMKR, dummy
     - Every resistor lies between the halves of its unit. RME, RMB1 and RMB2 are never neighbours, because the tracks of se, sb1 and sb2 leave the core past one another's via4 pads to the lead capacitors.
   * - mirror
     - dummy, MI, ME, MB1, MKR, MK, MR, MR2, MB2, the same mirrored, dummy
     - Eight units in halves mirrored about the row centre, with MK beside its reference MKR.
   * - cascode
     - dummy, MIC, MEC, MBC1, MKRC, MKC, MRC, MRC2, MBC2, the same mirrored, dummy, then the cells of the CCII+ row
     - Each cascode half directly above its mirror half.
   * - tail
     - MTRC, then dummy, MT1, MTR, MTZ, MTR2, MT2, dummy, then MTRC2 and MTZC
     - MTZ at the row centre, inside MTR, MTR2 and MT1, MT2, so all three have their centroid there. MTZC is in a well of its own, tied to tz.
   * - source
     - dummy, J and sink-reference units (K) in the order J K J K J K K J, the same mirrored, dummy
     - Eight units each, with both centroids at the row centre.
   * - J cascode
     - dummy, cascodes in the order of the row below, dummy, then MGP, MGPC, MSP, MVP
     - In the order of their units, on the shorter pitch of the CCII+ row, so a cascode is not directly above its unit.

The order within the mirror and source rows is also set by the wiring. A net's track lies higher in its channel the later the net first appears in the row below, so MKR lies outside MK and MK outside MR, which lets the drains of MKRC and the tail gates fall past the rising drains beside them. The J and K order is the one in which no kj riser of a unit comes too close to a jc riser of a cascode. Where a trunk would pass a riser of another net, the script moves it further left, which in this core moves the VBP trunk clear of the wider source row.

MK and MKR are drawn as the mirror units, MKC and MKRC as their cascodes, MTZ as a tail unit and MTZC as MTRC, one cell of 16 fingers of w=12.5. The sink-reference units and their cascodes (XMKJC0 to XMKJC7) are drawn as the J units and theirs. CA is one column of four units, centred on the CB columns so that the track of A meets a unit and not the gap between two. CB is three columns of five units. The lead capacitors are single units, 30 by 120 um on the E sink and 30 by 38 um on the B sinks. The tail units are drawn as those of the CCII+ core with fingers of 2.9 um instead of 3.6 um (w=5.8), denser than the CCII+ tail.

The source drops below were computed on the layout of commit 2a8a679, as for the CCII+ core. The present layout narrows the five tail units and changes the capacitor arrays, and its drops were not computed again. The design currents are 80 uA in each mirror unit and its resistor (40 uA a half), 80 uA in each of MT1, MT2, MTR, MTR2 and MTZ, and 10 uA in each J and sink-reference unit.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Row
     - Largest drop (uV)
     - Smallest drop (uV)
     - Worst source-to-source (uV)
   * - resistor (VSS rail)
     - 64 (RMK)
     - 8 (RMI)
     - 57
   * - mirror (source tracks)
     - 54 (MI)
     - 4 (MB2)
     - 50
   * - mirror and resistor in series
     - 97 (MB1)
     - 25 (MB2)
     - 72
   * - tail
     - 34 (MT1)
     - 7 (MTZ)
     - 27
   * - source (J, K)
     - 36 (J, left end)
     - 2 (J, right of centre)
     - 34

The Z current is set by MTZ against the mean of MTR and MTR2, 12 uV apart, and by MK against MKR, 6 uV apart in series with their resistors. MT1 and MT2 sit 9 uV from MTR and MTR2 on average, and the means of the J and sink-reference units differ by under 1 uV. At gm/ID 5.5 and 88 mV across a unit resistor, a source difference changes the current of a mirror unit by about 3.7 per volt, so the worst 72 uV are about 0.03 % of a ratio. MB1 and MB2 both feed B, and their mean lies 1 uV from MI.

One run of ``signoff run signoff/ccii_core_minus.toml`` (signoff 1.6c) on the layout of commit 758d58f checked DRC, LVS and extraction and ran the offset testbench on the extracted core, with the verdict SIGNOFF PASS. Its core_offset figures, area and wiring capacitance are given in the README. On the same commit ``signoff run signoff/ccii_core.toml --only drc,lvs`` passed both checks on the CCII+ core.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Check
     - Result
     - Figures
   * - drc
     - pass
     - no violation in the KLayout deck or in Magic
   * - lvs
     - pass
     - 111 devices and 8 ports match, circuits match uniquely, bounding box 310.0 um by 320.4 um
   * - pex
     - pass
     - capacitance-only netlist for the variant's benches
