.subckt ccii_shift_up VDD VDD18 VSS IN OUT OUTB

* input complement on vdd18
xinv_n inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xinv_p inb IN VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* latch
xpull_qb qb IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_q q inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_q q qb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcross_qb qb q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* true output buffer
xdrive_n drive_b q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdrive_p drive_b q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18
xout_n OUT drive_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_p OUT drive_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* complement output buffer
xdriveb_n drive qb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdriveb_p drive qb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18
xoutb_n OUTB drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutb_p OUTB drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire load estimates
cw_inb inb VSS 1f
cw_q q VSS 1.5f
cw_qb qb VSS 1.5f
cw_drive drive VSS 1f
cw_drive_b drive_b VSS 1f
cw_out OUT VSS 5f
cw_outb OUTB VSS 5f

.ends ccii_shift_up
