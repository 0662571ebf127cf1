* dac over its 64 codes, reference from the bias distributor
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/analog/ccii_bias.spice
.include $ROOT/analog/ccii_dac.spice
.include $ROOT/analog/ccii_load.spice
.param vdd=3.3 vdd18=1.8

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc idac ccii_bias

* z at the y bias
vbias bias 0 1.3
ryr bias yrsense 100
vyrsense yrsense yr 0
xload z yr 0 ccii_load
cz z 0 0.5p

xdac vdd 0 idac z d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 ccii_dac

* code counter, one code a slot, each bit and its complement behind the 1 kohm of a shifter output
.param slot=200n edge=1n
vd0 d0s 0 pulse(0 {vdd} {slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vd1 d1s 0 pulse(0 {vdd} {2*slot-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
vd2 d2s 0 pulse(0 {vdd} {4*slot-edge/2} {edge} {edge} {4*slot-edge} {8*slot})
vd3 d3s 0 pulse(0 {vdd} {8*slot-edge/2} {edge} {edge} {8*slot-edge} {16*slot})
vd4 d4s 0 pulse(0 {vdd} {16*slot-edge/2} {edge} {edge} {16*slot-edge} {32*slot})
vd5 d5s 0 pulse(0 {vdd} {32*slot-edge/2} {edge} {edge} {32*slot-edge} {64*slot})
vdb0 db0s 0 pulse({vdd} 0 {slot-edge/2} {edge} {edge} {slot-edge} {2*slot})
vdb1 db1s 0 pulse({vdd} 0 {2*slot-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
vdb2 db2s 0 pulse({vdd} 0 {4*slot-edge/2} {edge} {edge} {4*slot-edge} {8*slot})
vdb3 db3s 0 pulse({vdd} 0 {8*slot-edge/2} {edge} {edge} {8*slot-edge} {16*slot})
vdb4 db4s 0 pulse({vdd} 0 {16*slot-edge/2} {edge} {edge} {16*slot-edge} {32*slot})
vdb5 db5s 0 pulse({vdd} 0 {32*slot-edge/2} {edge} {edge} {32*slot-edge} {64*slot})
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rdb0 db0s db0 1k
rdb1 db1s db1 1k
rdb2 db2s db2 1k
rdb3 db3s db3 1k
rdb4 db4s db4 1k
rdb5 db5s db5 1k

.save i(vyrsense)

.control
tran 1n 12.8u 0 5n
linearize i(vyrsense)

* slot averages over the settled second half
* linearize resamples at the 1 ns print step, so the sample count gives the slot length
let slot = (length(time) - 1)/64
let current = vector(64)
let code = 0
while code < 64
  let first = code*slot + slot/2
  let last = code*slot + slot - 10
  let current[code] = -mean(i(vyrsense)[first,last])
  let code = code + 1
end

* step, ends and middle
let step = current[1,63] - current[0,62]
let low_ua = 1e6*current[0]
let high_ua = 1e6*current[63]
let zero_ua = 1e6*current[32]
let step_error_ua = 1e6*vecmax(abs(step - 0.5e-6))
print low_ua zero_ua high_ua step_error_ua
.endc
.end
