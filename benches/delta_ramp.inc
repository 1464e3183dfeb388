* ==========================================================================
* delta_ramp.inc    Controls and input of the delta ramp
* ==========================================================================
* full_only rises after the sixth conversion, so the same ramp is converted
* again by full searches, six microseconds later.

* control
Vrst   rst_n     0 PWL(0 0 3.100u 0 3.101u {vdd})
Ven    en        0 PWL(0 0 100n {vdd})
Vstart start     0 PWL(0 0 3.150u 0 3.151u {vdd})
Vfull  full_only 0 PWL(0 0 8.900u 0 8.901u {vdd})

* ramp
* 3.9 LSB a conversion from 581.0 LSB, sampled at 3.375 us + k us. The kept
* range is 576 to 607, so every sample stays 5 LSB inside it.
Vin vin_src 0 PWL(0 {581.0*vref/1024}
+ 3.375u {581.0*vref/1024}    8.875u {602.45*vref/1024}
+ 8.876u {579.054*vref/1024}  9.375u {581.0*vref/1024}
+ 14.875u {602.45*vref/1024})
