* follower offset over the y range, x unloaded
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/analog/ccii_analog.spice
.include $ROOT/benches/ccii_channel_idle.spice
.include $ROOT/benches/ccii_channel_bench.spice
.param vdd=3.3 vdd18=1.8

* idle channel at code 32
xchannel vdd vdd18 0 iref y yr x z ccii_channel_idle
cz z 0 0.5p

.control
dc vbias 1.05 1.55 0.01
let error = v(x) - v(y)
let offset_mv = 1000 * vecmax(abs(error))
meas dc error_at_bias find error at=1.3
let offset_at_bias_mv = 1000 * error_at_bias
print offset_mv offset_at_bias_mv
.endc
.end
