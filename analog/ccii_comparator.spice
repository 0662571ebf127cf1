.subckt ccii_comparator VDD VSS INP INN STROBE OUT

* z node replica
* inn reaches its gate through the same resistor and capacitance as z, so the kickback of the pair is common mode
xrr INN gaten VSS sky130_fd_pr__res_high_po w=1.41 l=16.1 $ copy of the 4 kohm load
xcr gaten VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, the capacitance on z

* strobe inverter
xsi_p strobeb STROBE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsi_n strobeb STROBE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* keep the tail weak, because the gate kick must decay through the 4 kohm before the latch decides, or a 10 % mismatch between the replica and z capacitance moves the threshold by about 10 mV. the trim logic's timing constraints allow for the slower decision
xtail tail strobeb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98

* input pair
* pmos input, because its 1.7 V of source-gate voltage at 3.0 V clears the 1.1 V threshold where an nmos pair at 1.3 V has 0.3 V before body effect
xinp drainp INP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 120 um2, 1.55 mV pair sigma at 12 mV um
xinn drainn gaten tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58

* regenerative latch
xlp_p latchp latchn drainp drainp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well at its source, so no body effect delays the latch
xln_p latchn latchp drainn drainn sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp_n latchp latchn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2 at 8.2 mV um, 4 mV before the pair gain
xln_n latchn latchp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reset to ground
xrdp drainp strobeb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn drainn strobeb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrlp latchp strobeb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrln latchn strobeb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* equal inverters isolate the latch from the set-reset state, which otherwise loads one side more and gives 0.5 mV of hysteresis
xbufp_p resetb latchp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp_n resetb latchp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn_p setb latchn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufn_n setb latchn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand set-reset latch
* setb falls when inp is above inn, and both inputs rest high during reset
xqp_a OUT setb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp_b OUT outb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn_a OUT setb qstack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn_b qstack outb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp_a outb resetb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp_b outb OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn_a outb resetb bstack VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn_b bstack OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
cwstrobeb strobeb VSS 5f
cwtail tail VSS 5f
cwdrainp drainp VSS 5f
cwdrainn drainn VSS 5f
cwlatchp latchp VSS 5f
cwlatchn latchn VSS 5f
cwinp INP VSS 10f
cwgaten gaten VSS 10f
cwsetb setb VSS 2f
cwresetb resetb VSS 2f
cwoutb outb VSS 3f
cwout OUT VSS 3f
.ends ccii_comparator
