* linear range of the conveyed current, slow ramp into x
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.include $ROOT/benches/ccii_channel_idle.spice
.include $ROOT/benches/ccii_channel_bench.spice
.param vdd=3.3 vdd18=1.8

* current into x
* a 20 us ramp is quasi-static against the 60 mhz conveyor, and runs faster than a dc
* sweep, which falls back to gmin stepping at every point
itest 0 xs pwl(0 -200u 1u -200u 21u 200u)
vxsense xs x 0

* idle channel at code 32
xchannel vdd vdd18 0 iref y yr x z ccii_channel_idle
cz z 0 0.5p

.control
tran 10n 21u 1u 10n
let conveyed = -v.xchannel.vzsense#branch
let source = i(vxsense)
wrdata linear.txt source conveyed
.endc
.end
