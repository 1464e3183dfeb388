* ==========================================================================
* preamp.sp    Two-stage Miller pre-amplifier with equalization
* ==========================================================================
.subckt preamp vdda vss inp inm outp outm nbias boost wbias en clk

* logic buffers
XMI1  enb   en    vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMI2  enb   en    vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMI3  ena   enb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMI4  ena   enb   vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMI5  bstb  boost vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMI6  bstb  boost vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMI7  bsta  bstb  vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMI8  bsta  bstb  vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMI9  wbb   wbias vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMI10 wbb   wbias vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMI11 wba   wbb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMI12 wba   wbb   vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* deciding, boost or wbias
XMA1  act   bstb  na1  vss  sg13_lv_nmos w=0.6u l=0.13u
XMA2  na1   wbb   vss  vss  sg13_lv_nmos w=0.6u l=0.13u
XMA3  act   bstb  vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMA4  act   wbb   vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMA5  actb  act   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMA6  actb  act   vdda vdda sg13_lv_pmos w=0.6u l=0.13u

* equalize pulse
* The pulse is ck AND NOT(ck delayed), and ck follows clk only while act
* and en are high. The clk input sits on a NOR whose output is held low when
* disabled, so clk edges with en low are returned to vss and draw nothing.
XMG1  ckx   clk   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMG2  ckx   actb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMG2E ckx   enb   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMG4E gp1   enb   vdda vdda sg13_lv_pmos w=1.5u l=0.13u
XMG4  gp2   actb  gp1  vdda sg13_lv_pmos w=1.5u l=0.13u
XMG3  ckx   clk   gp2  vdda sg13_lv_pmos w=1.5u l=0.13u
XMG5  ck    ckx   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMG6  ck    ckx   vdda vdda sg13_lv_pmos w=1u   l=0.13u

* delay, MOS only
* ckn falls through a starved 4u-long NMOS into a gate capacitor, so the
* width follows the MOS corner alone. The poly and MIM delay it replaces
* moved with the passive corner as well.
XMK1  ckn   ck    vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMK2  ckn   ck    vss  vss  sg13_lv_nmos w=0.3u l=4u
XMKC  vss   ckn   vss  vss  sg13_lv_nmos w=2.4u l=2.4u   $ about 27 fF, and 12 fF of wiring
XMG7  ckr   ckn   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMG8  ckr   ckn   vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMG15 ckd   ckr   vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMG16 ckd   ckr   vdda vdda sg13_lv_pmos w=0.6u l=0.13u
XMG9  eqn   ck    gn2  vss  sg13_lv_nmos w=1u   l=0.13u   $ drives 4u of PMOS gate
XMG10 gn2   ckd   vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMG11 eqn   ck    vdda vdda sg13_lv_pmos w=1u   l=0.13u
XMG12 eqn   ckd   vdda vdda sg13_lv_pmos w=1u   l=0.13u
XMG13 eq    eqn   vss  vss  sg13_lv_nmos w=1u   l=0.13u
XMG14 eq    eqn   vdda vdda sg13_lv_pmos w=2u   l=0.13u

* tail currents, 2u/2u units mirrored from the bias diode
* Deciding at either level takes XMT1. The window adds XMT3 and the boost
* XMT2. With act low only XMT0 is left, a sixteenth of a unit, which keeps
* the first stage biased so that no node floats while idle.
XMT0  tail  nbias vss  vss  sg13_lv_nmos w=0.5u l=8u
XMT1  tl    nbias vss  vss  sg13_lv_nmos w=2u l=2u m=1
XMT3  tw    nbias vss  vss  sg13_lv_nmos w=2u l=2u m=14  $ window, 15 units with XMT1, trip point within 1 LSB of boost under mismatch
XMT2  tb    nbias vss  vss  sg13_lv_nmos w=2u l=2u m=24  $ boost, 25 units with XMT1
XMS1  tail  act   tl   vss  sg13_lv_nmos w=2u l=0.13u
XMS3  tail  wba   tw   vss  sg13_lv_nmos w=2u l=0.13u
XMS2  tail  bsta  tb   vss  sg13_lv_nmos w=4u l=0.13u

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
