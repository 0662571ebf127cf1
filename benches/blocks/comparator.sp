ccii_comparator block bench, delay, kickback and reset current

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../analog/ccii_comparator.spice

.param vdd=3.3
.param vdd18=1.8
.param vy=1.3

* supply and strobe
vsupply vdd 0 {vdd}
* the strobe stops after 68 pulses, so the reset current is read 1 us after the last decision
vstrobe strobesrc 0 pulse(0 {vdd} 30n 1n 1n 49n 100n 68)
rstrobe strobesrc strobe 1k

* y bias return
vinn innsrc 0 {vy}
rinn innsrc inn 100

* z node, 4 kohm load and 0.5 pF
* the source floats on inn, because on chip the load and the replica both return to yr and share its kickback
* the input rests at -1 mV for 65 strobes, then steps through +1, -1, +1 mV
vinp inpsrc inn pwl(0 -1m 6.5u -1m 6.501u 1m
+ 6.6u 1m 6.601u -1m 6.7u -1m 6.701u 1m)
xrz inpsrc inp 0 sky130_fd_pr__res_high_po w=1.41 l=16.1
cz inp 0 0.5p

xdut vdd 0 inp inn strobe out ccii_comparator
cout out 0 10f

.tran 0.1n 7830n

* decisions at 1 mV overdrive
.meas tran out_a find v(out) at=6475n
.meas tran out_b find v(out) at=6575n
.meas tran out_c find v(out) at=6675n
.meas tran out_d find v(out) at=6775n
.meas tran comp_resolves_1mv param='(out_a<vdd/2)*(out_b>vdd/2)*(out_c<vdd/2)*(out_d>vdd/2)'

* delay from the strobe pin
.meas tran delay_rise trig v(strobe) val='vdd/2' rise=1 td=6520n targ v(out) val='vdd/2' rise=1 td=6520n
.meas tran delay_fall trig v(strobe) val='vdd/2' rise=1 td=6620n targ v(out) val='vdd/2' fall=1 td=6620n
.meas tran comp_delay_ns param='max(delay_rise,delay_fall)*1e9'

* kickback over one strobe
.meas tran inp_base find v(inp) at=6528n
.meas tran inp_max max v(inp) from=6528n to=6599n
.meas tran inp_min min v(inp) from=6528n to=6599n
.meas tran comp_kick_inp_mv param='max(inp_max-inp_base,inp_base-inp_min)*1e3'
.meas tran inn_base find v(inn) at=6528n
.meas tran inn_max max v(inn) from=6528n to=6599n
.meas tran inn_min min v(inn) from=6528n to=6599n
.meas tran comp_kick_inn_mv param='max(inn_max-inn_base,inn_base-inn_min)*1e3'

* supply current in reset
.meas tran i_reset avg i(vsupply) from=7630n to=7830n
.meas tran comp_reset_current_ua param='-i_reset*1e6'

.end
