* comparator input offset, loaded as in the channel
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/analog/ccii_comparator.spice
.include $ROOT/analog/ccii_shift_down.spice
.param vdd=3.3 vdd18=1.8
.param preset=-20m
.csparam vdd={vdd}

* supplies
vsupply vdd 0 {vdd}
vsupply18 vdd18 0 {vdd18}

* strobe from the shifter
vstrobe strobesrc 0 pulse(0 {vdd} 30n 1n 1n 49n 100n)
rstrobe strobesrc strobe 1k

* yr return
vbias bias 0 1.3
rinn bias inn 100

* z node, 4 kohm load and 0.5 pF
* the test voltage floats on inn, because on chip the load and the replica share the kickback on yr
* the first strobe sees the preset, which leaves the latch in a known state, and the second one sees the test voltage
vpreset inpsrc testsrc pulse({preset} 0 90n 1n 1n 1 2)
vtest testsrc inn dc 0
xrz inpsrc inp 0 sky130_fd_pr__res_high_po w=1.41 l=16.1
cz inp 0 0.5p

xdut vdd 0 inp inn strobe out ccii_comparator
xdown vdd18 0 out decision ccii_shift_down
cdecision decision 0 5f

.save v(out)

.control
let range = 12m
let steps = 11
let half = vdd/2
let trip = vector(2)

* trip point by bisection, once from a low and once from a high decision
* the decision is read at the end of the second strobe, where the search logic samples it
let pass = 0
while pass < 2
  if pass = 1
    alterparam preset=20m
    reset
  end
  let low = -range
  let high = range
  let count = 0
  while count < steps
    let mid = (low + high)/2
    alter vtest dc = $&mid
    tran 0.1n 178n 0 0.5n
    let decided = v(out)[length(v(out)) - 1]
    if decided > half
      let high = mid
    else
      let low = mid
    end
    let count = count + 1
  end
  let trip[pass] = (low + high)/2
  let pass = pass + 1
end

* a trip point at the end of the range means the comparator never decided both ways
if abs(trip[0]) > 0.99*range
  echo comparator offset search hit the end of its range
  quit 1
end
if abs(trip[1]) > 0.99*range
  echo comparator offset search hit the end of its range
  quit 1
end

let offset_mv = 500*(trip[0] + trip[1])
let hysteresis_mv = 1000*(trip[0] - trip[1])
print offset_mv hysteresis_mv
.endc
.end
