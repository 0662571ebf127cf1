* follower offset over the y range, x unloaded
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.include $ROOT/benches/ccii_channel_idle.spice
.include $ROOT/benches/ccii_channel_bench.spice
.param vdd=3.3 vdd18=1.8

* idle channel at code 32
xchannel vdd vdd18 0 iref y yr x z ccii_channel_idle
cz z 0 0.5p

.control
* y ramp, one sweep point a second
* sample the corners of a slow ramp in place of a dc sweep, because a dc sweep of the whole
* channel falls back to gmin stepping at every point
let point = 0
set corners = ( )
while point < 51
  let at = point
  let level = 1.05 + 0.01*point
  set corners = ( $corners $&at $&level )
  let point = point + 1
end
alter @vbias[pwl] = [ $corners ]

* tighten reltol, because at its default newton stops early enough to move the figures in the fourth digit
option reltol=1e-6
tran 1 50 0 1
linearize v(x) v(y)

let error = v(x) - v(y)
let offset_mv = 1000 * vecmax(abs(error))
meas tran error_at_bias find error at=25
let offset_at_bias_mv = 1000 * error_at_bias
print offset_mv offset_at_bias_mv
.endc
.end
