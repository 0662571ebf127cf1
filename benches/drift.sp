* z offset current as vdd drifts after trim, whole circuit
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.include $ROOT/benches/ccii_trim_logic.spice

.include $ROOT/benches/ccii_power_up.spice

* transducer current
itransducer bias x 0

.save v(pgood) v(done) v(vdd) i(vyrsense)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
* trim at the nominal 3.3 v whatever the corner's vdd, then vdd ramps to 3.0 v and to 3.6 v with the code held
* each level is read 0.4 us after its ramp, once the dac and bias gates have settled
alter @vdd[pwl] = [ 0 0 100n 0 600n 3.3 4.35u 3.3 4.65u 3.0 5.2u 3.0 5.8u 3.6 6.35u 3.6 ]
tran 200p 6.35u 0 1n
let half18 = vdd18/2
let load_current = -i(vyrsense)

* trim done before the supply moves
meas tran pgood_rise when v(pgood)=$&half18 rise=1
meas tran done_rise when v(done)=$&half18 rise=1
if done_rise > 4.2u
  echo trim not done before the supply moves
  quit 1
end

* z offset current out of z and vdd at each level
meas tran nominal_a avg load_current from=4.2u to=4.35u
meas tran low_a avg load_current from=5.05u to=5.2u
meas tran high_a avg load_current from=6.2u to=6.35u
meas tran nominal_v avg v(vdd) from=4.2u to=4.35u
meas tran low_v avg v(vdd) from=5.05u to=5.2u
meas tran high_v avg v(vdd) from=6.2u to=6.35u

* code after trim and at the end
let code_bits = vector(2)
let instants = vector(2)
let instants[0] = 4.35u
let instants[1] = 6.35u
let pass = 0
while pass < 2
  let at_time = instants[pass]
  meas tran bit0 find v(code0) at=$&at_time
  meas tran bit1 find v(code1) at=$&at_time
  meas tran bit2 find v(code2) at=$&at_time
  meas tran bit3 find v(code3) at=$&at_time
  meas tran bit4 find v(code4) at=$&at_time
  meas tran bit5 find v(code5) at=$&at_time
  let code_bits[pass] = (bit0 gt half18) + 2*(bit1 gt half18) + 4*(bit2 gt half18) + 8*(bit3 gt half18) + 16*(bit4 gt half18) + 32*(bit5 gt half18)
  let pass = pass + 1
end
if code_bits[0] <> code_bits[1]
  echo trim code moved with the supply
  quit 1
end

let code = code_bits[0]
let done_us = 1e6 * (done_rise - pgood_rise)
let offset_nominal_ua = 1e6 * nominal_a
let slope_low_ua_per_v = 1e6 * (low_a - nominal_a) / (low_v - nominal_v)
let slope_high_ua_per_v = 1e6 * (high_a - nominal_a) / (high_v - nominal_v)
let slopes = vector(2)
let slopes[0] = slope_low_ua_per_v
let slopes[1] = slope_high_ua_per_v
let supply_drift_ua_per_v = vecmax(abs(slopes))
print code done_us nominal_v low_v high_v offset_nominal_ua slope_low_ua_per_v slope_high_ua_per_v supply_drift_ua_per_v
.endc
.end
