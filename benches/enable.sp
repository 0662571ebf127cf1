* core start-up from zero current when the reference is enabled on a full supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.param vdd=3.3 vdd18=1.8

* supplies step up in 1 us, reference enabled 2 us later
* the reference stays off through the supply edge, so the edge's displacement current can't start the loop,
* and the core waits at zero current with node a still low, which a long wait on leakage would raise
vdd vdd 0 pwl(0 0 1u {vdd})
vdd18 vdd18 0 pwl(0 0 1u {vdd18})
iref vdd irefsense pwl(0 0 3u 0 3.02u 10u)
vrefsense irefsense iref 0
.include $ROOT/benches/ccii_channel_sensed.spice

.save i(vcoresense) i(vrefsense)

.control
tran 5n 11u 0 20n
let core_current = i(vcoresense)
meas tran before avg core_current from=2.5u to=3u
meas tran final avg core_current from=10u to=11u
let level = 0.9 * final
meas tran reference_90 when i(vrefsense)=9u rise=1
meas tran core_90 when core_current=$&level cross=last
let startup_us = 1e6 * (core_90 - reference_90)
let final_ua = 1e6 * final
let before_ua = 1e6 * before

* no figure unless the core really starts from zero current
if before gt 0.01 * final
  echo "enable: core current $&before_ua uA before the reference, not a start from zero"
else
  print startup_us
end
print final_ua before_ua
.endc
.end
