.subckt ccii_bias VDD VSS IREF VBP VBPC IDAC

* reference diode stack
XMR0_1 n0 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ 10u from the bench in five 2u units at gm/id 6, l=12 for matching to the sinks below
XMR0_2 n0 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMR0_3 n0 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMR0_4 n0 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMR0_5 n0 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMR0C IREF IREF n0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ top of the stack is the nmos cascode gate, so every branch starts from the reference and no loop can sit at zero

* j bias, one j unit
XMS1_1 s1 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMS1_2 s1 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMS1_3 s1 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMS1_4 s1 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMS1_5 s1 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMS1C VBP IREF s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 p1 VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMP1C VBP VBPC p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0 $ cascoded as j, so j copies 10 x 10u

* pmos cascode gate
XMS2 VBPC n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5u, not cascoded, vbpc sits too low at ss for a cascode under it
XMP2 VBPC VBPC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak diode, vsg about 2 V, so j and its cascode both keep margin at ss

* dac reference, 8u
XMS4_1 s4 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18 $ four units, 0.4 % sigma against the diode
XMS4_2 s4 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMS4_3 s4 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMS4_4 s4 n0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12 ad=1.39 as=1.39 pd=10.18 ps=10.18
XMS4C IDAC IREF s4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load estimates
CWVBP VBP VSS 20f
CWVBPC VBPC VSS 20f
.ends ccii_bias
