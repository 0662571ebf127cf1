.subckt ccii_core VDD VSS Y X VBP VBPC VBNC Z

* translinear loop
XMF f y e VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMFB f y e VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
* y follower in two halves at the native width limit, gm/id about 22 at 50u a half, 160 um2
XMN xi xi b VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMNB xi xi b VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
* loop partner of mf, same halves and same current
XMP pc e a a sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6
* wide for gm, since the x inductance scales with 1/gm of the loop, gm/id about 12, 200 um2
XMD dc b a a sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6
* diode partner of mp, shares the well at a

* equal source-drain voltage on mp and md
XMPC mir vc pc pc sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
* stronger inversion than mp, so vsg is larger and mp keeps 0.25 V
XMDC b vc dc dc sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMVC VDD e vc VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* high current density, so vc sits about 0.5 V under e and follows a
XMVCC vc VBNC vcs VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVS vcs mir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/10 of the mirror unit, 10u for the vc follower

* x bias j and its native pair
XMJS0 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJS1 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJS2 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJS3 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJS4 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJS5 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJS6 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJS7 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJS8 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJS9 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
* ten copies of the bias unit, 100u at gm/id about 5, leaves room for the cascode at ss
XMJC0 h VBPC jc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJC1 h VBPC jc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJC2 h VBPC jc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJC3 h VBPC jc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJC4 h VBPC jc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJC5 h VBPC jc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJC6 h VBPC jc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJC7 h VBPC jc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJC8 h VBPC jc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJC9 h VBPC jc VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJ h h xi VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMJB h h xi VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
* carries j into x', sized as mfc so h - f equals vgs of mn
XMFC VDD h f VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMFCB VDD h f VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
* holds f at x', so vds of mf equals vgs of mn

* mirror input, low-voltage cascode
XMIC mir mirc mi VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMI mi mir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* mirror unit, gm/id about 6, 20 um2, its node estimated near 350 MHz

* mirror outputs, one unit each, x2 into b
XMEC e mirc me VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XME me mir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMBC1 b mirc mb VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMB1 mb mir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMBC2 b mirc mb VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMB2 mb mir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMRC tg mirc mr VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMR mr mir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* tracking tail, 2i into a
XMTR t tg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMTRC tg e t t sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.6 ps=400.6
* sized as mp, so t sits at a and mtr sees the vsd of mt
XMT1 a tg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMT2 a tg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
* mt = 2 x mtr, vdsat about 0.65 V at ss against 0.82 V of room, l=1 for the early effect

* mz, one mirror unit as mi
XMZC Z mirc mz VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMZ mz mir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* j_z, ten bias units as j
XMJZS0 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZS1 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZS2 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZS3 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZS4 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZS5 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZS6 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZS7 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZS8 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZS9 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZC0 Z VBPC jz VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZC1 Z VBPC jz VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZC2 Z VBPC jz VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZC3 Z VBPC jz VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZC4 Z VBPC jz VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZC5 Z VBPC jz VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZC6 Z VBPC jz VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZC7 Z VBPC jz VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZC8 Z VBPC jz VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0
XMJZC9 Z VBPC jz VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0

* cascode gate for the mirror
XMGP gp VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGPC mirc VBPC gp VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 12.5u from the j bias
XMGN mirc mirc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode, puts mirc near vgs + 0.4 V so mi keeps its vds

* start-up
XMSP su VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 1u pull-up
XMSS su mir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds su low once mi conducts
XMSI VDD su mir VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feeds mi from the zero-current state, off by 1 V once running

* x pin
XRS X xi sky130_fd_pr__res_generic_po w=2 l=1.25
* about 30 ohm, the positive floor of r_x
.ends ccii_core
