* trim, then a 5 mhz burst and idle power, whole circuit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.include $ROOT/benches/ccii_trim_logic.spice

.include $ROOT/benches/ccii_power_up.spice
.param t_stop=7u
.csparam t_stop={t_stop}

* transducer current
bburst bias xsource i=(time > 4.5u && time < 5.5u) ? 10u*sin(2*pi*5meg*(time - 4.5u)) : 0
vsourcesense xsource x 0

.save v(pgood) v(done) v(strobe) v(z) v(yr) i(vyrsense) i(vsourcesense) i(vdd) i(vdd18)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
tran 200p $&t_stop 0 1n
let half18 = vdd18/2

* load and source currents
let load_current = i(vyrsense)
let source_current = i(vsourcesense)

* trim
meas tran pgood_rise when v(pgood)=$&half18 rise=1
meas tran done_rise when v(done)=$&half18 rise=1
let done_us = 1e6 * (done_rise - pgood_rise)
meas tran code0_v find v(code0) at=4.4u
meas tran code1_v find v(code1) at=4.4u
meas tran code2_v find v(code2) at=4.4u
meas tran code3_v find v(code3) at=4.4u
meas tran code4_v find v(code4) at=4.4u
meas tran code5_v find v(code5) at=4.4u
let code = (code0_v gt half18) + 2*(code1_v gt half18) + 4*(code2_v gt half18) + 8*(code3_v gt half18) + 16*(code4_v gt half18) + 32*(code5_v gt half18)
* before is taken ahead of the first strobe, as in the trim bench
meas tran strobe_rise when v(strobe)=$&half18 rise=1
let before_from = strobe_rise - 150n
let before_to = strobe_rise - 50n
meas tran before_a avg load_current from=$&before_from to=$&before_to
meas tran after_a avg load_current from=4.3u to=4.45u
* the z offset current is counted out of z, as in the trim bench
let offset_before_ua = -1e6 * before_a
let offset_after_ua = 1e6 * abs(after_a)

* idle power on both rails
let rail_power = -(vdd * i(vdd) + vdd18 * i(vdd18))
meas tran idle_w avg rail_power from=6u to=7u
let power_mw = 1000 * idle_w

* burst for the gain
wrdata burst.txt load_current source_current
print offset_before_ua done_us code offset_after_ua power_mw
.endc
.end
