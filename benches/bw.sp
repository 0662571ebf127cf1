* conveyor bandwidth with the transducer at x
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.include $ROOT/benches/ccii_channel_idle.spice
.include $ROOT/benches/ccii_channel_bench.spice
.param vdd=3.3 vdd18=1.8

* transducer
itransducer bias xt dc 0 ac 1
rtransducer xt bias 20k
ctransducer xt bias 10p
vxsense xt x 0

* idle channel at code 32
xchannel vdd vdd18 0 iref y yr x z ccii_channel_idle
cz z 0 0.5p

.control
ac dec 40 100k 1g
let conveyed = -v.xchannel.vzsense#branch / i(vxsense)
let system = -v.xchannel.vzsense#branch
let conveyed_db = db(conveyed)
let system_db = db(system)
meas ac conveyed_1mhz_db find conveyed_db at=1meg
meas ac system_1mhz_db find system_db at=1meg
let conveyed_level = conveyed_1mhz_db - 3
let system_level = system_1mhz_db - 3
meas ac bw_hz when conveyed_db=conveyed_level fall=1
meas ac system_bw_hz when system_db=system_level fall=1
meas ac system_peak_db max system_db from=1meg to=1g
meas ac system_5mhz_db find system_db at=5meg
let bw_mhz = bw_hz / 1e6
let system_bw_mhz = system_bw_hz / 1e6
let system_peaking_db = system_peak_db - system_1mhz_db
let system_5mhz_gain = 10^(system_5mhz_db / 20)
print bw_mhz system_bw_mhz system_peaking_db system_5mhz_gain conveyed_1mhz_db
wrdata bw.txt conveyed_db system_db
.endc
.end
