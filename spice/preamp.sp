* ==========================================================================
* preamp.sp    Two-stage Miller pre-amplifier with equalization
* ==========================================================================
.subckt preamp vdda vss inp inm outp outm nbias boost en clk

* logic buffers
XMI1 enb   en    vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMI2 enb   en    vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMI3 ena   enb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMI4 ena   enb   vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMI5 bstb  boost vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMI6 bstb  boost vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMI7 bsta  bstb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMI8 bsta  bstb  vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* equalize pulse
* The pulse is ck AND NOT(ck delayed by an RC of about 8 ns), so its width
* follows the kit resistor and MIM. ck follows clk only while boost and en are
* high. The clk input sits on a NOR whose output is held low when disabled, so
* clk edges with en low are returned to vss and draw nothing from vdda.
XMG1  ckx  clk   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMG2  ckx  bstb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMG2E ckx  enb   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMG4E gp1  enb   vdda vdda sg13_lv_pmos w=1.5u l=0.13u
XMG4  gp2  bstb  gp1  vdda sg13_lv_pmos w=1.5u l=0.13u
XMG3  ckx  clk   gp2  vdda sg13_lv_pmos w=1.5u l=0.13u
XMG5 ck    ckx   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMG6 ck    ckx   vdda vdda sg13_lv_pmos w=1u   l=0.13u
XRD  ck    ckrc  vss  rppd w=0.5u l=62u b=0                 $ 32 kOhm delay
XCD  ckrc  vss   cap_cmim w=10u l=10u                       $ 150 fF delay
XMG7 ckd   ckrc  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMG8 ckd   ckrc  vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMG9  eqn  ck    gn2  vss  sg13_lv_nmos w=1u   l=0.13u   $ drives 4u of PMOS gate
XMG10 gn2  ckd   vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMG11 eqn  ck    vdda vdda sg13_lv_pmos w=1u   l=0.13u
XMG12 eqn  ckd   vdda vdda sg13_lv_pmos w=1u   l=0.13u
XMG13 eq   eqn   vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMG14 eq   eqn   vdda vdda sg13_lv_pmos w=2u   l=0.13u

* tail currents, 2u/2u units mirrored from the bias diode
XMT1 tl    nbias vss  vss  sg13_lv_nmos w=2u l=2u m=1   $ low bias
XMT2 tb    nbias vss  vss  sg13_lv_nmos w=2u l=2u m=24  $ boost, 20 uA at tt
XMS1 tail  ena   tl   vss  sg13_lv_nmos w=2u l=0.13u
XMS2 tail  bsta  tb   vss  sg13_lv_nmos w=4u l=0.13u

* first stage
XM1  o1m   inp   tail vss  sg13_lv_nmos w=12u l=1u    $ 12 um2, offset and 1/f
XM2  o1p   inm   tail vss  sg13_lv_nmos w=12u l=1u
XM3  o1m   o1m   vdda vdda sg13_lv_pmos w=3u l=1u     $ long, low gm for noise
XM4  o1p   o1p   vdda vdda sg13_lv_pmos w=3u l=1u
XM3X o1m   o1p   vdda vdda sg13_lv_pmos w=2.4u l=1u   $ 0.8 of diode, gain
XM4X o1p   o1m   vdda vdda sg13_lv_pmos w=2.4u l=1u

* second stage
XM5  outp  o1m   vdda vdda sg13_lv_pmos w=3u l=1u
XM6  outm  o1p   vdda vdda sg13_lv_pmos w=3u l=1u
XM7  outp  outp  vss  vss  sg13_lv_nmos w=0.6u l=1u         $ output level for the latch
XM8  outm  outm  vss  vss  sg13_lv_nmos w=0.6u l=1u  
XM7X outp  outm  vss  vss  sg13_lv_nmos w=0.4u l=1u        $ 2/3 of diode, gain
XM8X outm  outp  vss  vss  sg13_lv_nmos w=0.4u l=1u 

* Miller capacitors
XCC1 o1m   outp  cap_cmim w=3u l=3u                          $ 14 fF, sets the noise bandwidth
XCC2 o1p   outm  cap_cmim w=3u l=3u

* equalize switches
* Transmission gates, because an NMOS alone is near threshold at the 0.55 V of the
* first stage at ss_cold and left 12 mV after a 0.5 V overdrive.
XME1  o1m  eq    o1p  vss  sg13_lv_nmos w=6u l=0.13u
XME1P o1m  eqn   o1p  vdda sg13_lv_pmos w=4u l=0.13u
XME2  outp eq    outm vss  sg13_lv_nmos w=2u l=0.13u
XME2P outp eqn   outm vdda sg13_lv_pmos w=2u l=0.13u

* off state
XMO1 o1m   ena   vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMO2 o1p   ena   vdda vdda sg13_lv_pmos w=0.3u l=0.13u

.ends preamp
