* core start-up from zero current on a millisecond supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.param vdd=3.3 vdd18=1.8
.csparam supply={vdd}

* supplies ramp over 1 ms, slow enough that no displacement current starts the loop
* the reference is held from the start, so only the core's own start-up is tested
vdd vdd 0 pwl(0 0 1m {vdd})
vdd18 vdd18 0 pwl(0 0 1m {vdd18})
iref vdd iref 10u
.include $ROOT/benches/ccii_channel_sensed.spice

.save i(vcoresense) v(vdd) v(x) v(y)

.control
tran 100n 1.1m 0 1u uic
let core_current = i(vcoresense)
meas tran final avg core_current from=1.05m to=1.1m
let level = 0.9 * final
let supply_level = 0.9 * supply
meas tran supply_90 when v(vdd)=$&supply_level rise=1
meas tran core_90 when core_current=$&level cross=last
let late = core_90 - supply_90
let startup_us = 1e6 * abs(late) * (late gt 0)
let final_ua = 1e6 * final
meas tran settled_offset find v(x) at=1.1m
meas tran settled_y find v(y) at=1.1m
let settled_offset_mv = 1000 * (settled_offset - settled_y)
print startup_us final_ua settled_offset_mv
.endc
.end
