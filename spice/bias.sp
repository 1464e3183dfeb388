* ==========================================================================
* bias.sp    Constant-gm bias generator with start-up and enable
* ==========================================================================
.subckt bias vdda vss en nbias

* enable buffer
XMB1 enb  en  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB2 enb  en  vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB3 ena  enb vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB4 ena  enb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* beta multiplier core
* nbias reference diode XMN1 is 2u/2u and carries about 0.85 uA at tt
XMN1 nbias nbias vss  vss  sg13_lv_nmos w=2u l=2u ng=1
XMN2 pdrn  nbias rsrc vss  sg13_lv_nmos w=2u l=2u ng=1 m=4
* XMN3 stacks on XMN2 so that the branch does not leak from pgate, which the
* power-down clamp holds at vdda. XMN2 alone leaked 60 nA at ff_hot.
XMN3 pgate ena  pdrn vss  sg13_lv_nmos w=0.5u l=1u ng=1  $ off-state stack
XMP1 nbias pgate vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XMP2 pgate pgate vdda vdda sg13_lv_pmos w=2u l=4u ng=1
XR1  rsrc  vss  vss  rppd w=0.5u l=160u b=0                 $ about 1 uA at tt

* start-up
* The sensing inverter is starved by a 30u long PMOS, so its current stays in the tens of nA once nbias is up.
XMS1 pgate kick  nbias vss  sg13_lv_nmos w=0.3u l=1u  ng=1  $ leakage at ff_hot
XMS2 kick  nbias vss   vss  sg13_lv_nmos w=1u   l=0.5u ng=1
XMS3 kick  nbias sup   vdda sg13_lv_pmos w=0.3u l=30u  ng=1
XMS4 sup   enb   vdda  vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS5 kick  enb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1

* power-down clamps
XMD1 nbias enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2 pgate ena  vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

* wire load estimate
Cw1 nbias vss 5f
Cw2 pgate vss 3f
.ends bias
