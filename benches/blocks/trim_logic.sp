trim logic through the level shifters
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/analog/ccii_shift_up.spice
.include $ROOT/analog/ccii_shift_down.spice
.include $ROOT/benches/ccii_trim_logic.spice

.param vdd=3.3
.param vdd18=1.8
.param t_pgood=1u
.param t_reset=3.2u
.param t_again=3.6u
.param t_stop=5.8u
.param target_first=45
.param target_second=12
.csparam vdd={vdd}
.csparam vdd18={vdd18}
.csparam t_pgood={t_pgood}
.csparam t_reset={t_reset}
.csparam t_again={t_again}
.csparam t_stop={t_stop}

* supplies
vvdd vdd 0 pwl(0 0 100n 0 300n {vdd})
vvdd18 vdd18 0 pwl(0 0 100n 0 300n {vdd18})

* clock and power-good
vclk clk_source 0 pulse(0 {vdd18} 50n 200p 200p 49.8n 100n)
rclk clk_source clk 50
vpgood pgood_source 0 pwl(0 0 {t_pgood} 0 {t_pgood+200p} {vdd18}
+ {t_reset} {vdd18} {t_reset+200p} 0 {t_again} 0 {t_again+200p} {vdd18})
rpgood pgood_source pgood 50

* logic
xlogic vdd18 0 clk pgood decision code0 code1 code2 code3 code4 code5 strobe done ccii_trim_logic

* level shifters up
xup0 vdd vdd18 0 code0 d0 db0 ccii_shift_up
xup1 vdd vdd18 0 code1 d1 db1 ccii_shift_up
xup2 vdd vdd18 0 code2 d2 db2 ccii_shift_up
xup3 vdd vdd18 0 code3 d3 db3 ccii_shift_up
xup4 vdd vdd18 0 code4 d4 db4 ccii_shift_up
xup5 vdd vdd18 0 code5 d5 db5 ccii_shift_up
xupstrobe vdd vdd18 0 strobe strobe_hv strobeb_hv ccii_shift_up
cd0 d0 0 50f
cdb0 db0 0 50f
cd1 d1 0 50f
cdb1 db1 0 50f
cd2 d2 0 50f
cdb2 db2 0 50f
cd3 d3 0 50f
cdb3 db3 0 50f
cd4 d4 0 50f
cdb4 db4 0 50f
cd5 d5 0 50f
cdb5 db5 0 50f
cstrobe strobe_hv 0 50f
cstrobeb strobeb_hv 0 50f

* comparator stand-in
* the decision is latched at the rising edge of the shifted strobe, as the
* strongarm and its sr latch do, so a missing strobe leaves a stale decision
btarget target 0 v=(time < {t_reset}) ? {target_first} : {target_second}
bcode code_value 0 v=u(v(d0)-{vdd/2}) + 2*u(v(d1)-{vdd/2}) + 4*u(v(d2)-{vdd/2})
+ + 8*u(v(d3)-{vdd/2}) + 16*u(v(d4)-{vdd/2}) + 32*u(v(d5)-{vdd/2})
babove above 0 v={vdd}*u(v(code_value)-v(target)-0.5)
acompare_in [%vd(above 0) %vd(strobe_hv 0)] [above_d strobe_d] compare_in
.model compare_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
alatch above_d strobe_d null null decision_d null compare_latch
.model compare_latch d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=100p fall_delay=100p
acompare_out [decision_d] [decision_drive] compare_out
.model compare_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
rcompare decision_drive decision_hv 1k
xdown vdd18 0 decision_hv decision ccii_shift_down
cdecision decision 0 5f
cdone done 0 5f

.save v(pgood) v(done) v(strobe) v(strobe_hv) v(code_value) v(decision) v(decision_hv)

.control
tran 100p $&t_stop 0 1n
let half = vdd/2
let half18 = vdd18/2

* search results
meas tran pgood_first when v(pgood)=$&half18 rise=1
meas tran pgood_second when v(pgood)=$&half18 rise=2
meas tran done_first when v(done)=$&half18 rise=1
meas tran done_second when v(done)=$&half18 rise=2
let read_first = t_pgood + 2u
let read_reset = t_again - 50n
let read_second = t_again + 2u
meas tran trim_code find v(code_value) at=$&read_first
meas tran reset_code find v(code_value) at=$&read_reset
meas tran trim_code_second find v(code_value) at=$&read_second
let trim_done_us = (done_first - pgood_first)*1e6
let trim_done_second_us = (done_second - pgood_second)*1e6
print trim_done_us
print trim_done_second_us

* shifter delays
meas tran up_rise trig v(strobe) val=$&half18 rise=1 targ v(strobe_hv) val=$&half rise=1
meas tran up_fall trig v(strobe) val=$&half18 fall=1 targ v(strobe_hv) val=$&half fall=1
meas tran down_rise trig v(decision_hv) val=$&half rise=1 targ v(decision) val=$&half18 rise=1
meas tran down_fall trig v(decision_hv) val=$&half fall=1 targ v(decision) val=$&half18 fall=1
let shift_up_delay_ns = max(up_rise, up_fall)*1e9
let shift_down_delay_ns = max(down_rise, down_fall)*1e9
print shift_up_delay_ns
print shift_down_delay_ns

* strobe edges by window
let high = v(strobe_hv) gt half
let done_high = v(done) gt half18
let last = length(high) - 1
let prev = length(high) - 2
let edge = (high[1,$&last] - high[0,$&prev]) gt 0.5
let stamp = time[1,$&last]
let first_window = (stamp gt t_pgood) * (stamp lt t_reset)
let strobe_count = mean(edge * first_window) * length(edge)
let strobes_after_done = mean(edge * done_high[1,$&last]) * length(edge)
print strobe_count
print strobes_after_done
.endc

.end
