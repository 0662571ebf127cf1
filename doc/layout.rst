Core layout
===========

The conveyor core ``ccii_core`` is drawn by ``layout/ccii_core.tcl``, a Magic script that places the kit's device generators (``magic::gencell``) in rows, wires them with explicit metal and writes ``build/layout/ccii_core.gds`` (``make layout``). The block is 121 um by 206 um. Every device has its own guard ring from the generator: a substrate tie ring around each nMOS and an n-well tie ring around each pMOS, each tapped to its body net on metal. The other blocks of the channel stay schematic with their wire-load estimates.

.. figure:: figures/ccii_core_layout.png
   :width: 60 %

   The drawn core, rendered by ``make figures`` (``layout/render.py`` in KLayout) from the GDS of ``make layout``. This is the drawn layout, not a simulation. Rows run from the nMOS mirror at the bottom to the J cascodes at the top, and the metal3 trunks run down the left side.

Floorplan
---------

The rows are listed from the bottom. Unit cells of one row have equal size and orientation, and are placed 0.9 um apart, so that their pMOS wells merge into one.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Row
     - Cells, left to right
     - Matching
   * - mirror
     - dummy, MI, ME, MB1, MR, MZ, MB2, MB2, MZ, MR, MB1, ME, MI, dummy
     - Each unit in two halves mirrored about the row centre, so every unit has its centroid there. MB1 and MB2 are the two units of MB.
   * - cascode
     - dummy, MIC, MEC, MBC1, MRC, MZC, MBC2, MBC2, MZC, MRC, MBC1, MEC, MIC, dummy
     - Each cascode half directly above its mirror half.
   * - misc
     - MVC, MVCC, MVS, MGN, MSS, MSI, RS
     - None.
   * - loop, lower
     - MNB, MFB, MFCB, MJB
     - With the row above, MF against MN and MJ against MFC as two cross-coupled quads of natives.
   * - loop, upper
     - MF, MN, MJ, MFC
     - As the row below.
   * - pair
     - MP, MD, MD, MP, MP, MD, MD, MP, then MPC and MDC in wells of their own
     - MP and MD interdigitated in quarters (ABBA ABBA) in one n-well, whose rings are tied to node a.
   * - tail
     - dummy, MT1, MTR, MT2, dummy, then MTRC in a well tied to t
     - MT1 and MT2 (together MT) on both sides of MTR, so the two share a centroid.
   * - source
     - dummy, J and J_Z units in the order J Z Z J repeated five times, dummy
     - Ten units each, with both centroids at the row centre.
   * - J cascode
     - dummy, cascodes in the order of the row below, dummy, then MGP, MGPC, MSP
     - Each cascode directly above its unit.

Dummies are full cells whose gate, source, drain and ring are all on the row's supply, so LVS drops them as shorted devices. Parallel devices are merged by LVS, so the halves and quarters compare against the schematic's instances. The drawn split is:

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
     - w=200 l=1 each
     - four cells each, 4 fingers of w=12.5
   * - MPC, MDC
     - w=20 l=0.5 each
     - one cell each, 4 fingers of w=5
   * - mirror units and cascodes
     - w=20 l=1 each
     - two cells each, 2 fingers of w=5
   * - MTR, MT1, MT2
     - w=6.5 l=1 each
     - one cell each, 2 fingers of w=3.25
   * - MTRC
     - w=200 l=1
     - one cell, 8 fingers of w=25
   * - J and J_Z units, MVC, MVCC, MVS, MGP, MGPC, MGN, MSP, MSS, MSI
     - as the schematic
     - one cell each, one finger
   * - RS
     - w=2 l=1.25
     - drawn by ``sky130::sky130_fd_pr__res_generic_po_draw`` directly

The extracted netlist keeps the drawn fingers, so its devices are binned at the finger width. RS is drawn without ``magic::gencell``, because the generator's parameter check raises l to its 1.65 um minimum, which would make RS about 40 ohm instead of 30 ohm. The drawn l=1.25 passes both DRC decks.

Wiring
------

Within a cell, the even diffusion stripes (the outer ones) are joined by one metal2 strap and the odd stripes by another, and a metal1 bar joins the top gate contacts. Each terminal rises in metal3 to a metal4 track of its net in the channel above its row. Nets that appear in more than one channel are joined by metal3 trunks on the left side. Node labels on metal4 mark the ports Y, X, VBP, VBPC, VBNC and Z, and the probed inner nets e, b, a, xi, mir and tg. VDD and VSS are labelled on their metal5 spines.

Source connections
------------------

The mirror, tail and J source rows each have a metal4 rail 2 um wide in the channel above them, which carries every source, dummy and ring of that row and nothing else. The rail is tapped only at the row centre, by a via4 to a metal5 spine (VSS downwards for the mirror, VDD upwards for the tail and J rows). Every unit reaches its rail through the same strap, riser and via stack, so only the rail between the tap and the unit differs from unit to unit.

The extraction is capacitance only, so the drop along each rail is computed here from the drawn geometry, with the kit's typical metal4 sheet resistance of 0.047 ohm per square (0.0235 ohm per um of rail) and the design currents: 100 uA in each mirror unit (50 uA a half), 100 uA in each of MTR, MT1 and MT2, and 10 uA in each J and J_Z unit. The drop at a unit is the sum, over the rail segments between the tap and that unit, of segment resistance times the current of all units beyond the segment. The worst source-to-source drop is the difference between the largest and the smallest of these in the row.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Row
     - Largest drop (uV)
     - Smallest drop (uV)
     - Worst source-to-source (uV)
   * - mirror
     - 111 (MI, left half)
     - 8 (MB2, right half)
     - 103
   * - tail
     - 17 (MT1)
     - 6 (MTR)
     - 11
   * - source (J, J_Z)
     - 43 (J, left end)
     - 3 (Z, right of centre)
     - 40

A source difference delta V gives a ratio error of about 2 delta V / V_ov. The 11 uV between MT1 and MTR is about a twentieth of the 0.2 mV that would use the whole tail budget. The mirror row's 103 uV, between units at the two ends of a half row, is about 0.07 % of a ratio at an overdrive of 0.3 V.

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
     - circuits match uniquely, dummies dropped, area 24,825 um2
   * - pex
     - pass
     - 1,586 fF of wiring capacitance
   * - core_offset (at most 3 mV)
     - met
     - 0.59 mV at tt, 0.81 mV at ss, 0.52 mV at ff, extracted layout
   * - faults
     - pass
     - ``tests/faults/pair_well_vdd.patch`` (pair rings tied to VDD) is caught by lvs

Antenna and density rules were not run on this block, and no mismatch was simulated on the extracted core. The lock check found no shared lock folder beside this checkout and compared nothing.
