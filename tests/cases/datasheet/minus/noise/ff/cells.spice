* The cells of bench noise
* ccii_bias
* ccii_load
* ccii_dac
* ccii_comparator
* ccii_shift_down
* ccii_core_minus
