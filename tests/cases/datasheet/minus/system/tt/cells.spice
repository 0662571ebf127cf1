* The cells of bench system
* ccii_bias
* ccii_load
* ccii_dac
* ccii_comparator
* ccii_shift_down
* ccii_shift_up
* ccii_core_minus
