* z response to a 1 ua step of the transducer current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/analog/ccii_analog.spice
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
meas tran before avg response from=150n to=200n
meas tran after avg response from=500n to=600n
meas tran peak max response from=200n to=600n
let overshoot_pct = 100 * (peak - after) / (after - before)
let step_ua = 1e6 * (after - before)
print overshoot_pct step_ua
wrdata step.txt response
.endc
.end
