* x input impedance, ac current into the pin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.include $ROOT/benches/ccii_channel_idle.spice
.include $ROOT/benches/ccii_channel_bench.spice
.param vdd=3.3 vdd18=1.8

* test current
itest 0 x dc 0 ac 1

* idle channel at code 32
xchannel vdd vdd18 0 iref y yr x z ccii_channel_idle
cz z 0 0.5p

.control
ac lin 1 1meg 1meg
let rx_ohm = mag(v(x))
let rx_real_ohm = real(v(x))
let rx_imag_ohm = imag(v(x))

* port fit at 1 mhz
let port_r0_ohm = rx_real_ohm
let port_l_uh = rx_imag_ohm / (2 * pi * 1e6) * 1e6
print rx_ohm rx_real_ohm rx_imag_ohm port_r0_ohm port_l_uh

* z_x at 5 and 26 mhz
ac lin 1 5meg 5meg
let zx_5mhz_real_ohm = real(v(x))
let zx_5mhz_imag_ohm = imag(v(x))
let zx_5mhz_ohm = mag(v(x))
print zx_5mhz_real_ohm zx_5mhz_imag_ohm zx_5mhz_ohm
ac lin 1 26meg 26meg
let zx_26mhz_real_ohm = real(v(x))
let zx_26mhz_imag_ohm = imag(v(x))
print zx_26mhz_real_ohm zx_26mhz_imag_ohm

* curve for the datasheet
ac dec 20 100k 300meg
let zx_real = real(v(x))
let zx_imag = imag(v(x))
wrdata zx.txt zx_real zx_imag
.endc
.end
