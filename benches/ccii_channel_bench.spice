* supplies and reference
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
iref vdd iref 10u

* y bias and load return
vbias bias 0 1.3
ry bias y 100
ryr bias yr 100
