* z response to a 1 ua step of the transducer current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.include $ROOT/benches/ccii_channel_idle.spice
.include $ROOT/benches/ccii_channel_bench.spice
.param vdd=3.3 vdd18=1.8

* transducer
itransducer bias xt pwl(0 0 200n 0 200.5n 1u)
rtransducer xt bias 20k
ctransducer xt bias 10p
vxsense xt x 0

* idle channel at code 32
xchannel vdd vdd18 0 iref y yr x z ccii_channel_idle
cz z 0 0.5p

.control
tran 50p 600n 0 50p
let response = -v.xchannel.vzsense#branch
wrdata step.txt response
.endc
.end
