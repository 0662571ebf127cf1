* input-referred current noise with the transducer at x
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
noise v(z, yr) itransducer lin 1 1meg 1meg
setplot noise1
let noise_pa = 1e12 * inoise_spectrum
print noise_pa

* spectrum for the datasheet
noise v(z, yr) itransducer dec 10 10k 100meg
setplot previous
let spectrum_pa = 1e12 * inoise_spectrum
wrdata noise.txt spectrum_pa
.endc
.end
