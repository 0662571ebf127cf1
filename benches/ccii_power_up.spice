.param vdd=3.3
.param vdd18=1.8
.param t_pgood=2u
.param z_capacitance=0.5p
.csparam vdd={vdd}
.csparam vdd18={vdd18}
.csparam t_pgood={t_pgood}

* supplies and reference
vdd vdd 0 pwl(0 0 100n 0 600n {vdd})
vdd18 vdd18 0 pwl(0 0 100n 0 600n {vdd18})
iref vdd iref pwl(0 0 100n 0 600n 10u)

* y bias, load return and transducer model, whose source each deck adds between bias and x
vbias bias 0 1.3
ry bias y 100
ryr bias yrsense 100
vyrsense yrsense yr 0
rtransducer x bias 20k
ctransducer x bias 10p

* clock and power-good
vclk clk_source 0 pulse(0 {vdd18} 50n 200p 200p 49.8n 100n)
rclk clk_source clk 50
vpgood pgood_source 0 pwl(0 0 {t_pgood} 0 {t_pgood+200p} {vdd18})
rpgood pgood_source pgood 50

* channel and trim logic
xchannel vdd vdd18 0 iref y yr x z code0 code1 code2 code3 code4 code5 strobe decision ccii_channel_analog
xlogic vdd18 0 clk pgood decision code0 code1 code2 code3 code4 code5 strobe done ccii_trim_logic
cz z 0 {z_capacitance}
cdone done 0 5f
