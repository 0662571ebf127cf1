.include ccii_bias.spice
.include ccii_core.spice
.include ccii_load.spice
.include ccii_dac.spice
.include ccii_comparator.spice
.include ccii_shift_up.spice
.include ccii_shift_down.spice

.subckt ccii_analog VDD VDD18 VSS IREF Y YR X Z CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 STROBE DECISION

* conveyor
xbias VDD VSS IREF vbp vbpc idac ccii_bias
xcore VDD VSS Y X vbp vbpc Z ccii_core

* the load and the comparator return to yr, so the z current never flows in the follower's input
xload Z YR VSS ccii_load

* trim
xdac VDD VSS idac Z d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 ccii_dac
xcomparator VDD VSS Z YR strobe_high compare ccii_comparator
xdown VDD18 VSS compare DECISION ccii_shift_down

* code and strobe shifters
xup0 VDD VDD18 VSS CODE0 d0 db0 ccii_shift_up
xup1 VDD VDD18 VSS CODE1 d1 db1 ccii_shift_up
xup2 VDD VDD18 VSS CODE2 d2 db2 ccii_shift_up
xup3 VDD VDD18 VSS CODE3 d3 db3 ccii_shift_up
xup4 VDD VDD18 VSS CODE4 d4 db4 ccii_shift_up
xup5 VDD VDD18 VSS CODE5 d5 db5 ccii_shift_up
xupstrobe VDD VDD18 VSS STROBE strobe_high strobe_low ccii_shift_up

.ends ccii_analog
