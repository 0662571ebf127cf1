* follower gain with 10 kohm from x to the bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/analog/ccii_analog.spice
.include $ROOT/benches/ccii_channel_idle.spice
.include $ROOT/benches/ccii_channel_bench.spice
.param vdd=3.3 vdd18=1.8

* test load
vload load 0 1.3
rload x load 10k

* idle channel at code 32
xchannel vdd vdd18 0 iref y yr x z ccii_channel_idle
cz z 0 0.5p

.control
dc vbias 1.05 1.55 0.01
wrdata sweep.txt v(y) v(x)
let span_mv = 1000 * (vecmax(v(y)) - vecmin(v(y)))
print span_mv
.endc
.end
