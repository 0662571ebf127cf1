* supply ripple at 1 mhz referred to the input, whole macro at code 32
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.include $ROOT/benches/ccii_channel_bench.spice
.param vdd=3.3 vdd18=1.8

* transducer
itransducer bias x dc 0 ac 1
rtransducer x bias 20k
ctransducer x bias 10p

* code 32 and the strobe off behind the 1 kohm of a logic output
* a high bit is pulled to vdd18, so it carries the vdd18 ripple into the level shifters as a cell output would
rcode0 0 code0 1k
rcode1 0 code1 1k
rcode2 0 code2 1k
rcode3 0 code3 1k
rcode4 0 code4 1k
rcode5 vdd18 code5 1k
rstrobe 0 strobe 1k

xchannel vdd vdd18 0 iref y yr x z code0 code1 code2 code3 code4 code5 strobe decision ccii_channel_analog
cz z 0 0.5p
cdecision decision 0 5f

.control
* load current through the 100 ohm yr return, transducer first, then each supply alone
let load = vector(3)
ac lin 1 1meg 1meg
let load[0] = mag(v(yr)) / 100
alter @itransducer[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let load[1] = mag(v(yr)) / 100
alter @vdd[acmag] = 0
alter @vdd18[acmag] = 1
ac lin 1 1meg 1meg
let load[2] = mag(v(yr)) / 100

* a/v over the channel's gain, so pa of input current per mv of ripple
let gain_1mhz = load[0]
let ripple_vdd_pa_per_mv = 1e9 * load[1] / gain_1mhz
let ripple_vdd18_pa_per_mv = 1e9 * load[2] / gain_1mhz
print gain_1mhz ripple_vdd_pa_per_mv ripple_vdd18_pa_per_mv
.endc
.end
