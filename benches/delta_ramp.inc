* ==========================================================================
* delta_ramp.inc    Controls and input of the delta ramp
* ==========================================================================
* full_only rises after the sixth conversion, so the same ramp is converted
* again by full searches, six microseconds later.

* control
Vrst   rst_n     0 PWL(0 0 0.600u 0 0.601u {vdd})
Ven    en        0 PWL(0 0 100n {vdd})
Vstart start     0 PWL(0 0 0.650u 0 0.651u {vdd})
Vfull  full_only 0 PWL(0 0 6.400u 0 6.401u {vdd})

* ramp
* 3.9 LSB a conversion from 581.0 LSB, sampled at 0.875 us + k us. The kept
* range is 576 to 607, so every sample stays 5 LSB inside it.
Vin vin_src 0 PWL(0 {581.0*vref/1024}
+ 0.875u {581.0*vref/1024}    6.375u {602.45*vref/1024}
+ 6.376u {579.054*vref/1024}  6.875u {581.0*vref/1024}
+ 12.375u {602.45*vref/1024})
