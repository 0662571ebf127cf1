.subckt ccii_load Z YR VSS
XRL Z YR VSS sky130_fd_pr__res_high_po w=1.41 l=16.1 $ 4 kohm with its head, the same size as the comparator replica, which must match it

* wire load estimates
CWYR YR VSS 20f
.ends ccii_load
