.. the slack table between the generated marks is written by ccii/datasheet.py (make datasheet); the rest is hand-written

Trim logic
==========

``ccii_trim`` (rtl/ccii_trim.sv) runs the successive-approximation search of the DAC code once after power-good. PGOOD passes a two-register synchronizer, and PGOOD low resets every register at once. While the synchronized power-good is low the search is also held in reset synchronously, so that no register sees a reset released by another register at its own clock edge. The reset code 32 is the first trial. The nine rising edges after the synchronizer only count the settling wait, and the tenth enables the strobe. PGOOD may rise as soon as both supplies are in range and IREF flows, while the core and the DAC's sink are still settling, and the wait places the first strobe at least 1.15 us after PGOOD (Design failures, section Trim with power-good at the end of the ramps). Each later rising edge clears the trial bit if the comparator found Z above YR, sets the next bit and shifts the trial down. DONE rises with the last trial, eighteen rising edges after PGOOD, and the strobe is gated off from then on. The strobe is strobe_enable gated with the low phase of CLK, and strobe_enable changes only while CLK is high, so the gate cannot glitch.

========================  =========  ==============================================
Register                  Reset      Use
========================  =========  ==============================================
pgood_sync[1:0]           0          power-good synchronizer
code[5:0]                 32         DAC code, also an output
trial[5:0]                32         bit under trial
settle[3:0]               0          settling wait, counts to 9
strobe_enable             0          comparator strobe allowed in the low phase
done                      0          search finished
========================  =========  ==============================================

Testbench
---------

The self-checking testbench (benches/logic/ccii_trim_tb.sv) runs the RTL in Icarus around a behavioural model of the channel (benches/logic/ccii_channel_model.sv). The model holds the Z offset current, the 4 kohm load, the DAC's 0.5 uA steps with optional errors for each code, and a comparator with its own offset that samples at the strobe's rising edge and starts unknown. For each case the testbench computes the expected code by scanning all 64 codes, and checks the code, the residual within one step, DONE at the eighteenth edge and within 2 us, the first strobe at least 1.15 us after PGOOD, the six trial codes in order, at least 10 ns of code settling before each strobe, no strobe outside the search, the code held for 12 edges after DONE while the offset moves, and the reset when PGOOD falls.

PGOOD rises at eight phases against CLK, from 1 ns to 99 ns after a rising edge, taken in turn. The cases are:

- offsets from -20 to +20 uA, beyond both ends of the DAC, with comparator offsets of 0, +1.5 and -2 mV and seeded DAC step errors of up to 0.2 uA,
- offsets exactly at 13 code boundaries and 1/1024 uA either side of each,
- PGOOD dropped after each of the edges 1 to 18, with CLK high and low, then a new search at another offset, and two short drops,
- CLK stopped for 1 us after each of the edges 1 to 17, high and low, and PGOOD raised while CLK is stopped. Nothing may change while CLK is stopped.

The reset test (benches/logic/ccii_trim_reset_tb.sv) starts with PGOOD unknown and CLK running, stops with an error unless the registers are still unknown at that point, and from the first PGOOD edge on samples every output of ccii_trim in both phases of every cycle and 1 ps after any output change. It covers three searches to DONE and beyond and PGOOD low after power-up, after DONE and in mid-search with the strobe high.

The bench ``logic`` of the sign-off configuration (``ccii/logic.py``, also ``make logic``) compiles and runs both, and prints checks, failures, samples and unknowns. A compile or run failure, a missing, repeated or garbled summary line, or a count of zero checks stops it with a non-zero exit. The logic_bench and logic_reset rows take failures and unknowns. The planted fault tests/faults/trim_decision_inverted.patch clears the trial bit on the wrong decision, and the logic_bench row must fail under it.

Stock flow
----------

``flow/run.sh`` takes rtl/ccii_trim.sv through the kit's stock OpenROAD flow for sky130hd (``flow/config.mk``) at a 10 MHz clock, on a 60 um by 60 um die, into build/flow. Yosys reads the SystemVerilog through its slang front end. The flow repairs timing at two corners of the 1.8 V supply, whose range is 1.62 to 1.98 V over 0 to 85 C. The kit has no Liberty at those points, so each corner takes the nearest library outside the range:

======  ==================  ==========================================================================
Corner  Library             Reason
======  ==================  ==========================================================================
slow    ss, 1.60 V, -40 C   the lowest supply at or below 1.62 V, where the registers are slower cold than hot
fast    ff, 1.95 V, -40 C   the highest supply in the kit, 30 mV short of 1.98 V, which the 5 % early derate covers
======  ==================  ==========================================================================

The constraints are in ``flow/ccii_trim.sdc``, with a derate of 0.95 early and 1.05 late on cells and wires:

===============================  =====================================================================
Port                             Constraint
===============================  =====================================================================
CLK                              100 ns period, 200 ps edges, 0.25 ns setup and 0.1 ns hold uncertainty
DECISION                         valid 1 to 40 ns after the falling edge, which covers the comparator's decision time at ss (Design failures, section Comparator hysteresis and kickback)
PGOOD                            asynchronous, its release bounded to 50 ns with no removal check, because it reaches the search only through the synchronizer
CODE[5:0], strobe_enable, DONE   settled 40 ns before the falling edge, 10 fF load
STROBE                           at most 5 ns from CLK through the gate
===============================  =====================================================================

After the flow, OpenSTA times the final database with its extracted parasitics one library at a time, at both corners and at the same supplies at 100 C. The bench ``flow`` prints the routing and antenna violations, which must agree between the router's report and its own count, and the worst setup and hold slack over the four libraries, for the flow_routing, flow_setup and flow_hold rows. A missing or unread report fails the bench. The slack at each library in the sign-off run:

.. generated by ccii/datasheet.py from make signoff on commit f7834f6: flow slack, do not edit by hand

=================  ================  ===============
Library            Setup slack (ns)  Hold slack (ns)
=================  ================  ===============
ss, 1.60 V, -40 C  3.350             0.785
ss, 1.60 V, 100 C  3.597             0.772
ff, 1.95 V, -40 C  4.275             0.220
ff, 1.95 V, 100 C  4.304             0.236
=================  ================  ===============

.. end of generated flow slack

The worst setup path is the strobe bound from CLK, and the worst hold path is the loop of the code[5] register. The flow's KLayout DRC and LVS of the logic's GDS are not run, because the flow's ``make lvs`` fails as installed and the logic's block is not drawn into the channel's layout.

Gate-level trim
---------------

``make gates`` (``flow/gates.sh``) compiles the routed netlist of the flow (6_final.v) with the kit's functional cell models (``-DFUNCTIONAL -DUNIT_DELAY=#1``) into a second Icarus build, and runs the trim bench at tt, once with the RTL and once with that netlist in d_cosim, through ``signoff sim``. The routed netlist is used rather than the synthesized one because it holds the clock tree and the port and hold buffers that the flow adds after synthesis. The core is extracted and the other blocks are schematics in both runs. The functional models give every register 1 ns from clock to output, so DONE rises 1 ns later on the netlist.

Each run is made twice, with PGOOD 1.4 us after the 0.5 us supply ramps and with PGOOD at their end (``--at t_pgood=2u,0.6u``). The nominal runs are those of ``make gates`` on commit 930821e. Code 32 is also the reset code, so the same two configurations were run with two mismatch samples as well (``signoff sim signoff/ccii.toml trim --corner tt --samples 2 --at t_pgood=2u,0.6u``, and the same on the configuration that ``make gates`` writes into build/gates), on the same commit.

==============  ===============  =====================  ====  ==========================  ==========================
Logic           Devices          PGOOD after the ramps  Code  Offset after trim (uA)      DONE after PGOOD (us)
==============  ===============  =====================  ====  ==========================  ==========================
RTL             nominal          1.4 us                 32    0.0267                      1.7512
routed netlist  nominal          1.4 us                 32    0.0267                      1.7522
RTL             nominal          0                      32    0.0265                      1.7513
routed netlist  nominal          0                      32    0.0265                      1.7523
RTL             sample 1         1.4 us                 29    0.7696                      1.7512
routed netlist  sample 1         1.4 us                 29    0.7695                      1.7522
RTL             sample 1         0                      29    0.7698                      1.7513
routed netlist  sample 1         0                      29    0.7698                      1.7522
RTL             sample 2         1.4 us                 21    0.0145                      1.7512
routed netlist  sample 2         1.4 us                 21    0.0146                      1.7522
RTL             sample 2         0                      21    0.0141                      1.7513
routed netlist  sample 2         0                      21    0.0141                      1.7523
==============  ===============  =====================  ====  ==========================  ==========================

The routed netlist trims every run to the code of the RTL, with the same offset after trim to 0.1 nA.
