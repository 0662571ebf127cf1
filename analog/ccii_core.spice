.subckt ccii_core VDD VSS Y X VBP VBPC Z

* translinear loop
* the natives are two w=80 halves each, at the kit's width limit, drawn in common centroid
XMF f y e VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ y follower, gm/id 22 at 50u a half
XMFB f y e VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMN xi xi b VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ loop partner of mf, same halves and current
XMNB xi xi b VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMP pc e a a sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.7 ad=58 as=58 pd=400.6 ps=400.6 $ gm/id 13, l=0.7 to speed the a and tail nodes
XMD dc b a a sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.7 ad=58 as=58 pd=400.6 ps=400.6 $ diode partner of mp, shares the well at a

* equal source-drain voltage on mp and md
XMPC mir vc pc pc sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.7 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ gm/id 10, keeps 0.15 V on itself and mp with mir raised by the unit resistors
XMDC b vc dc dc sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.7 ad=26.1 as=26.1 pd=180.6 ps=180.6
XMVC VDD e vc VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vc about 0.6 V under e, follows a
XMVS vc vn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2u, gated from its own diode, because mir sits too high for it with vc 0.55 V up
XMVN vn vn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVP vn VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2u from the j bias

* x bias j and its native pair
* ten copies of the bias unit, 100u at gm/id 4.5, interleaved with j_z;
* l=2 halves the j_z to j spread, which the trim must cover
XMJS0 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJS1 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJS2 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJS3 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJS4 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJS5 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJS6 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJS7 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJS8 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJS9 jc VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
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
XMJ h h xi VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ carries j into x', sized as mfc so h - f equals vgs of mn
XMJB h h xi VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMFC VDD h f VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ holds f at x', so vds of mf equals vgs of mn
XMFCB VDD h f VSS sky130_fd_pr__nfet_05v0_nvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* mirror units
* each unit is w=15 l=1 over its own 1.1 kohm res_high_po, so its flicker is divided by 1 + gm r;
* w=15 lowers mir enough that mpc keeps its margin at y = 1.05 v, ss, 3.0 v, 85 c
XMIC mir mirc mi VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMI mi mir si VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ gm/id 5 at 100u
XRMI si VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.6 $ 0.11 V at 100u; 1.4 % sigma a unit, of which about a third reaches the current
XMEC e mirc me VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XME me mir se VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRME se VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.6
XMBC1 b mirc mb VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMB1 mb mir sb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRMB1 sb1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.6
XMBC2 b mirc mb VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMB2 mb mir sb2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRMB2 sb2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.6
XMZC Z mirc mz VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMZ mz mir sz VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ i_z, matched to mi in the unit row
XRMZ sz VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.6

* tail reference at the full tail current
* two units into a 1:1 tail, so the flicker of mr reaches z once and not twice over
XMRC tg mirc mr VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMR mr mir sr VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRMR sr VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.6
XMRC2 tg mirc mr2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMR2 mr2 mir sr2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRMR2 sr2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=3.6

* tracking tail, 2i into a
XMTR t tg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ gm/id 1.7, so mt keeps 22 mV at y = 1.55 V, 3.0 V, 85 C, and mtrc 6 mV at ff with y at 1.3 V
XMTR2 t tg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
XMTRC tg e t t sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.7 ad=58 as=58 pd=400.6 ps=400.6 $ one mp for each unit of current, so t sits at a
XMTRC2 tg e t t sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.7 ad=58 as=58 pd=400.6 ps=400.6
XMT1 a tg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ mt = mtr, 0.27 V of margin at ss
XMT2 a tg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98

* j_z, ten bias units as j
XMJZS0 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJZS1 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJZS2 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJZS3 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJZS4 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJZS5 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJZS6 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJZS7 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJZS8 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMJZS9 jz VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6.4 l=2 ad=1.86 as=1.86 pd=13.38 ps=13.38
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
XMGP gp VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=2 ad=0.93 as=0.93 pd=7.0 ps=7.0 $ 5u, half a j unit at its length
XMGPC mirc VBPC gp VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=1 ad=0.93 as=0.93 pd=7.0 ps=7.0 $ wider than mgp, so mgp keeps 0.15 V at ss
XMGN mirc mirc sgn VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3.3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak diode, mirc about 0.45 V above the unit gates
XRGN sgn VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8 $ about 10 mv at 5u, far below the 110 mv of a unit, so mirc does not track the unit drop

* start-up
XMSP su VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1u pull-up
XMSS su mir VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds su low once mi conducts
XMSI VDD su mir VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds mi from the zero-current state, off by 1.4 V once running

* x port damping
* ca bypasses mn and md into a, cb to b offsets the inductance that ca adds,
* and the lead capacitors speed up the e and b sinks only; on the tail units they cut the damping.
* bottom plates (the second pin, metal 3) on x', where the transducer's 10 pf already sits
XCA1 a xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA2 a xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA3 a xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA4 a xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA5 a xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB1 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB3 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB4 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB5 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB6 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB7 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB8 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB9 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB10 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB11 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB12 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB13 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB14 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB15 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB16 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB17 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB18 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB19 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB20 b xi sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCLE se VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=38 $ 2.3 pf across the 1.1 kohm, a zero near 65 mhz
XCLB1 sb1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=38
XCLB2 sb2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=38

* x pin
XRS X xi sky130_fd_pr__res_generic_po w=2 l=1.25 $ about 30 ohm, the positive floor of r_x
.ends ccii_core
