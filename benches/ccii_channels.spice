* both channels' macros
.include ../analog/ccii_analog.spice
.include ../analog/ccii_analog_minus.spice

* channel wrappers
* the configuration's spice include defines the two wrappers for its own channel ahead of the deck, and
* ngspice keeps a subcircuit's first definition, so these are never simulated. they name both channels'
* cells because signoff supplies only the cells that it finds instantiated in the deck
.subckt ccii_channel_core VDD VSS Y X VBP VBPC Z
xplus VDD VSS Y X VBP VBPC Z ccii_core
xminus VDD VSS Y X VBP VBPC Z ccii_core_minus
.ends ccii_channel_core

.subckt ccii_channel_analog VDD VDD18 VSS IREF Y YR X Z CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 STROBE DECISION
xplus VDD VDD18 VSS IREF Y YR X Z CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 STROBE DECISION ccii_analog
xminus VDD VDD18 VSS IREF Y YR X Z CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 STROBE DECISION ccii_analog_minus
.ends ccii_channel_analog
