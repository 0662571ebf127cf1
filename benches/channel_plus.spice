* the ccii+ channel, for the benches
.param channel_sign = 1
.param tail_unit_w = 7.2

.subckt ccii_channel_core VDD VSS Y X VBP VBPC Z
xdut VDD VSS Y X VBP VBPC Z ccii_core
.ends ccii_channel_core

.subckt ccii_channel_analog VDD VDD18 VSS IREF Y YR X Z CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 STROBE DECISION
xdut VDD VDD18 VSS IREF Y YR X Z CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 STROBE DECISION ccii_analog
.ends ccii_channel_analog
