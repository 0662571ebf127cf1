* trim at power-up, whole circuit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.include $ROOT/benches/ccii_trim_logic.spice

.include $ROOT/benches/ccii_power_up.spice
.param t_stop={t_pgood + 2.1u}
.csparam t_stop={t_stop}

* transducer current
itransducer bias x 0

.save v(pgood) v(done) v(strobe) v(z) v(yr) v(xchannel.xdut.xcomparator.gaten) i(vyrsense)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
tran 200p $&t_stop 0 1n
let half18 = vdd18/2
let load_current = -i(vyrsense)

* offset before and after
* before is taken ahead of the first strobe, where the code is still 32 and the
* channel has settled however early pgood rose
meas tran strobe_rise when v(strobe)=$&half18 rise=1
let before_from = strobe_rise - 150n
let before_to = strobe_rise - 50n
let after_from = t_pgood + 1.9u
let after_to = t_pgood + 2u
meas tran before_a avg load_current from=$&before_from to=$&before_to
meas tran after_a avg load_current from=$&after_from to=$&after_to
let offset_before_ua = 1e6 * before_a
let offset_after_ua = 1e6 * abs(after_a)

* code and done
meas tran pgood_rise when v(pgood)=$&half18 rise=1
meas tran done_rise when v(done)=$&half18 rise=1
let done_us = 1e6 * (done_rise - pgood_rise)
meas tran code0_v find v(code0) at=$&after_to
meas tran code1_v find v(code1) at=$&after_to
meas tran code2_v find v(code2) at=$&after_to
meas tran code3_v find v(code3) at=$&after_to
meas tran code4_v find v(code4) at=$&after_to
meas tran code5_v find v(code5) at=$&after_to
let code = (code0_v gt half18) + 2*(code1_v gt half18) + 4*(code2_v gt half18) + 8*(code3_v gt half18) + 16*(code4_v gt half18) + 32*(code5_v gt half18)

* kick at the first strobe
let kick_from = strobe_rise - 1n
let kick_to = strobe_rise + 25n
meas tran z_kick pp v(z) from=$&kick_from to=$&kick_to
meas tran inn_kick pp v(xchannel.xdut.xcomparator.gaten) from=$&kick_from to=$&kick_to
let kick_z_mv = 1000 * z_kick
let kick_inn_mv = 1000 * inn_kick

print offset_before_ua code offset_after_ua done_us kick_z_mv kick_inn_mv
.endc
.end
