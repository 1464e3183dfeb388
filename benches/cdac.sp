* Stillo cdac bench
* ==========================================================================
* cdac.sp    Charge lost, sample error, vcm network, reference current
* ==========================================================================

.include ../spice/sample_switch.sp
.include ../spice/cdac.sp
.param T    = 62.5n
.param lsb  = {0.9/1024}
.param slope = 0.45e6
.param lead  = 100n

Vdd  vdda 0 {vdd}
Vref vref 0 {vref}

* input, 0.05 V, then 0 V, then a full-scale step into the third conversion,
* and from 16 us each of five levels held twice, then a ramp through it
Vin vin_src 0 pwl(0 0.05 {16*T} 0.05 {16*T+1n} 0 {32*T} 0 {32*T+1n} 0.9
+ {255*T} 0.9 {255*T+1n} 0.05 {271*T} 0.05 {271*T+1n} {0.05-slope*lead}
+ {272*T+5.5*T-lead} {0.05-slope*lead} {279*T} {0.05+slope*1.5*T} {279*T+1n} 0.25
+ {295*T} 0.25 {295*T+1n} {0.25-slope*lead} {296*T+5.5*T-lead} {0.25-slope*lead} {303*T} {0.25+slope*1.5*T}
+ {303*T+1n} 0.45 {319*T} 0.45 {319*T+1n} {0.45-slope*lead}
+ {320*T+5.5*T-lead} {0.45-slope*lead} {327*T} {0.45+slope*1.5*T} {327*T+1n} 0.65
+ {343*T} 0.65 {343*T+1n} {0.65-slope*lead} {344*T+5.5*T-lead} {0.65-slope*lead} {351*T} {0.65+slope*1.5*T}
+ {351*T+1n} 0.85 {367*T} 0.85 {367*T+1n} {0.85-slope*lead}
+ {368*T+5.5*T-lead} {0.85-slope*lead} {375*T} {0.85+slope*1.5*T})
Rin vin_src vin 1k

* enable, power-down from 4 us to 10 us
Ven en_src 0 pwl(0 {vdd} {64*T} {vdd} {64*T+1n} 0 10u 0 {10u+1n} {vdd})
Ren en_src en 50

* conversions A (0.05 V, code 992 and window), B (0 V, full search),
* C (step to 0.9 V, code 0 and window), D (0.9 V, long track, code 0 and window),
* then from 16 us fifteen samples on the full search's schedule, every bit low:
* sample rises at the code edge, rst_top closes 2.5 cycles later and opens
* 3 cycles after that, and sample falls half a cycle after it
Vsample sample_src 0 pwl(0 {vdd} {3*T} {vdd} {3*T+1n} 0 {16*T} 0 {16*T+1n} {vdd} {19*T} {vdd} 
+ {19*T+1n} 0 {32*T} 0 {32*T+1n} {vdd} {35*T} {vdd} {35*T+1n} 0 {48*T} 0 {48*T+1n} {vdd} 
+ {58*T} {vdd} {58*T+1n} 0
+ {256*T} 0 {256*T+1n} {vdd} {262*T} {vdd} {262*T+1n} 0
+ {264*T} 0 {264*T+1n} {vdd} {270*T} {vdd} {270*T+1n} 0
+ {272*T} 0 {272*T+1n} {vdd} {278*T} {vdd} {278*T+1n} 0
+ {280*T} 0 {280*T+1n} {vdd} {286*T} {vdd} {286*T+1n} 0
+ {288*T} 0 {288*T+1n} {vdd} {294*T} {vdd} {294*T+1n} 0
+ {296*T} 0 {296*T+1n} {vdd} {302*T} {vdd} {302*T+1n} 0
+ {304*T} 0 {304*T+1n} {vdd} {310*T} {vdd} {310*T+1n} 0
+ {312*T} 0 {312*T+1n} {vdd} {318*T} {vdd} {318*T+1n} 0
+ {320*T} 0 {320*T+1n} {vdd} {326*T} {vdd} {326*T+1n} 0
+ {328*T} 0 {328*T+1n} {vdd} {334*T} {vdd} {334*T+1n} 0
+ {336*T} 0 {336*T+1n} {vdd} {342*T} {vdd} {342*T+1n} 0
+ {344*T} 0 {344*T+1n} {vdd} {350*T} {vdd} {350*T+1n} 0
+ {352*T} 0 {352*T+1n} {vdd} {358*T} {vdd} {358*T+1n} 0
+ {360*T} 0 {360*T+1n} {vdd} {366*T} {vdd} {366*T+1n} 0
+ {368*T} 0 {368*T+1n} {vdd} {374*T} {vdd} {374*T+1n} 0)
Rsample sample_src sample 50
Vrst_top rst_top_src 0 pwl(0 {vdd} {2.5*T} {vdd} {2.5*T+1n} 0 {16*T} 0 {16*T+1n} {vdd} 
+ {18.5*T} {vdd} {18.5*T+1n} 0 {32*T} 0 {32*T+1n} {vdd} {34.5*T} {vdd} {34.5*T+1n} 0 {48*T} 0 
+ {48*T+1n} {vdd} {57.5*T} {vdd} {57.5*T+1n} 0
+ {258.5*T} 0 {258.5*T+1n} {vdd} {261.5*T} {vdd} {261.5*T+1n} 0
+ {266.5*T} 0 {266.5*T+1n} {vdd} {269.5*T} {vdd} {269.5*T+1n} 0
+ {274.5*T} 0 {274.5*T+1n} {vdd} {277.5*T} {vdd} {277.5*T+1n} 0
+ {282.5*T} 0 {282.5*T+1n} {vdd} {285.5*T} {vdd} {285.5*T+1n} 0
+ {290.5*T} 0 {290.5*T+1n} {vdd} {293.5*T} {vdd} {293.5*T+1n} 0
+ {298.5*T} 0 {298.5*T+1n} {vdd} {301.5*T} {vdd} {301.5*T+1n} 0
+ {306.5*T} 0 {306.5*T+1n} {vdd} {309.5*T} {vdd} {309.5*T+1n} 0
+ {314.5*T} 0 {314.5*T+1n} {vdd} {317.5*T} {vdd} {317.5*T+1n} 0
+ {322.5*T} 0 {322.5*T+1n} {vdd} {325.5*T} {vdd} {325.5*T+1n} 0
+ {330.5*T} 0 {330.5*T+1n} {vdd} {333.5*T} {vdd} {333.5*T+1n} 0
+ {338.5*T} 0 {338.5*T+1n} {vdd} {341.5*T} {vdd} {341.5*T+1n} 0
+ {346.5*T} 0 {346.5*T+1n} {vdd} {349.5*T} {vdd} {349.5*T+1n} 0
+ {354.5*T} 0 {354.5*T+1n} {vdd} {357.5*T} {vdd} {357.5*T+1n} 0
+ {362.5*T} 0 {362.5*T+1n} {vdd} {365.5*T} {vdd} {365.5*T+1n} 0
+ {370.5*T} 0 {370.5*T+1n} {vdd} {373.5*T} {vdd} {373.5*T+1n} 0)
Rrst_top rst_top_src rst_top 50
Vwin win_src 0 pwl(0 0 {4*T} 0 {4*T+1n} {vdd} {16*T} {vdd} {16*T+1n} 0 {36*T} 0 {36*T+1n} {vdd} 
+ {48*T} {vdd} {48*T+1n} 0 {59*T} 0 {59*T+1n} {vdd} {64*T} {vdd} {64*T+1n} 0)
Rwin win_src win 50
Vb9 b9_src 0 pwl(0 0 {3*T} 0 {3*T+1n} {vdd} {16*T} {vdd} {16*T+1n} 0 {19*T} 0 {19*T+1n} {vdd} 
+ {20*T} {vdd} {20*T+1n} 0)
Rb9 b9_src b9 50
Vb8 b8_src 0 pwl(0 0 {3*T} 0 {3*T+1n} {vdd} {16*T} {vdd} {16*T+1n} 0 {20*T} 0 {20*T+1n} {vdd} 
+ {21*T} {vdd} {21*T+1n} 0)
Rb8 b8_src b8 50
Vb7 b7_src 0 pwl(0 0 {3*T} 0 {3*T+1n} {vdd} {16*T} {vdd} {16*T+1n} 0 {21*T} 0 {21*T+1n} {vdd} 
+ {22*T} {vdd} {22*T+1n} 0)
Rb7 b7_src b7 50
Vb6 b6_src 0 pwl(0 0 {3*T} 0 {3*T+1n} {vdd} {16*T} {vdd} {16*T+1n} 0 {22*T} 0 {22*T+1n} {vdd} 
+ {23*T} {vdd} {23*T+1n} 0)
Rb6 b6_src b6 50
Vb5 b5_src 0 pwl(0 0 {3*T} 0 {3*T+1n} {vdd} {16*T} {vdd} {16*T+1n} 0 {23*T} 0 {23*T+1n} {vdd} 
+ {24*T} {vdd} {24*T+1n} 0)
Rb5 b5_src b5 50
Vb4 b4_src 0 pwl(0 0 {24*T} 0 {24*T+1n} {vdd} {25*T} {vdd} {25*T+1n} 0)
Rb4 b4_src b4 50
Vb3 b3_src 0 pwl(0 0 {25*T} 0 {25*T+1n} {vdd} {26*T} {vdd} {26*T+1n} 0)
Rb3 b3_src b3 50
Vb2 b2_src 0 pwl(0 0 {26*T} 0 {26*T+1n} {vdd} {27*T} {vdd} {27*T+1n} 0)
Rb2 b2_src b2 50
Vb1 b1_src 0 pwl(0 0 {27*T} 0 {27*T+1n} {vdd} {28*T} {vdd} {28*T+1n} 0)
Rb1 b1_src b1 50
Vb0 b0_src 0 pwl(0 0 {28*T} 0 {28*T+1n} {vdd} {29*T} {vdd} {29*T+1n} 0)
Rb0 b0_src b0 50

Xsw  vdda 0 sample vin vs sample_switch
Xdut vdda 0 vref vs top ref en sample rst_top win b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac

* comparator input, c_in_top, c_in_ref and c_in_cross of model/comparator_input.sp
* on the extracted core at tt (109.3, 110.2 and 69.7 fF), which move by under 4%
* over the corners
Cin_top   top 0   39.6f
Cin_ref   ref 0   40.5f
Cin_cross top ref 69.7f

* common-mode kick, equal charge into both inputs late in conversion B
Vkick kick_src 0 pwl(0 0 {30*T} 0 {30*T+1n} {vdd})
Rkick kick_src kick 50
XCkick_top kick top cap_cmim w=1.14u l=1.14u
XCkick_ref kick ref cap_cmim w=1.14u l=1.14u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(top) v(ref) v(xdut.vcm) i(Vref) v(vin_src)
tran 0.5n 23.5u
wrdata cdac.txt v(top) v(ref) v(xdut.vcm) i(Vref) v(vin_src)
.endc
.end
