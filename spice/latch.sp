* ==========================================================================
* latch.sp    StrongARM latch with SR hold
* ==========================================================================
.subckt latch vdda vss inp inm strobe q

* strobe buffers
XMB1 stb   strobe vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMB2 stb   strobe vdda vdda sg13_lv_pmos w=2u   l=0.13u
XMB3 clkl  stb    vss  vss  sg13_lv_nmos w=2u   l=0.13u
XMB4 clkl  stb    vdda vdda sg13_lv_pmos w=4u   l=0.13u

* input pair and tail
XMT  tail  clkl   vss  vss  sg13_lv_nmos w=8u   l=0.13u
XM1  xm    inp    tail vss  sg13_lv_nmos w=8u   l=0.25u   $ 2 um2, about 8 mV sigma
XM2  xp    inm    tail vss  sg13_lv_nmos w=8u   l=0.25u

* regenerative pair
XM3  lm    lp     xm   vss  sg13_lv_nmos w=4u   l=0.13u
XM4  lp    lm     xp   vss  sg13_lv_nmos w=4u   l=0.13u
XM5  lm    lp     vdda vdda sg13_lv_pmos w=2u   l=0.13u
XM6  lp    lm     vdda vdda sg13_lv_pmos w=2u   l=0.13u

* reset while strobe is low
XMR1 lm    clkl   vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMR2 lp    clkl   vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMR3 xm    clkl   vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMR4 xp    clkl   vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* SR hold, NAND pair
* lm falls when inp is above inm, which sets q
XMS1 q     lm     vdda vdda sg13_lv_pmos w=2u   l=0.13u
XMS2 q     qb     vdda vdda sg13_lv_pmos w=1u   l=0.13u
XMS3 ns1   lm     vss  vss  sg13_lv_nmos w=2u   l=0.13u
XMS4 q     qb     ns1  vss  sg13_lv_nmos w=2u   l=0.13u
XMS5 qb    lp     vdda vdda sg13_lv_pmos w=2u   l=0.13u
XMS6 qb    q      vdda vdda sg13_lv_pmos w=1u   l=0.13u
XMS7 ns2   lp     vss  vss  sg13_lv_nmos w=2u   l=0.13u
XMS8 qb    q      ns2  vss  sg13_lv_nmos w=2u   l=0.13u

.ends latch
