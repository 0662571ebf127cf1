vcoresense vdd vddcore 0
vlow low 0 0

* y bias and load return
vbias bias 0 1.3
ry bias y 100
ryr bias yr 100

* transducer
rtransducer x bias 20k
ctransducer x bias 10p

* idle channel at code 32
xbias vdd 0 iref vbp vbpc idac ccii_bias
xcore vddcore 0 y x vbp vbpc z ccii_channel_core
xload z yr 0 ccii_load
xdac vdd 0 idac z low low low low low vdd vdd vdd vdd vdd vdd low ccii_dac
xcomparator vdd 0 z yr low compare ccii_comparator
xdown vdd18 0 compare decision ccii_shift_down
cdecision decision 0 5f
cz z 0 0.5p
