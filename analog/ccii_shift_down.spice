.subckt ccii_shift_down VDD18 VSS IN OUT

* thick-oxide input inverter on vdd18
xin_n mid IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_p mid IN VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter
xout_n OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p OUT mid VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimates
cw_mid mid VSS 1f
cw_out OUT VSS 5f

.ends ccii_shift_down
