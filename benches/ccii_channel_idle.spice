.subckt ccii_channel_idle VDD VDD18 VSS IREF Y YR X Z

* conveyor
xbias VDD VSS IREF vbp vbpc idac ccii_bias
xcore VDD VSS Y X vbp vbpc zout ccii_channel_core

* i_z is sensed at the core, ahead of the load and the trim circuits
vzsense zout Z 0
xload Z YR VSS ccii_load

* trim at code 32, strobe off
xdac VDD VSS idac Z VSS VSS VSS VSS VSS VDD VDD VDD VDD VDD VDD VSS ccii_dac
xcomparator VDD VSS Z YR VSS compare ccii_comparator
xdown VDD18 VSS compare decision ccii_shift_down
cdecision decision VSS 5f

.ends ccii_channel_idle
