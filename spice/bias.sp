* ==========================================================================
* bias.sp    Constant-gm bias generator with follower output
* ==========================================================================
.subckt bias vdda vss en nbias

* enable buffer
XMB1 enb  en  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB2 enb  en  vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
XMB3 ena  enb vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB4 ena  enb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

* --------------------------------------------------------------------------
* Beta-multiplier core
* --------------------------------------------------------------------------
* The core runs at half the output current, at the current density of the
* 2u/2u mirror units, and carries no load on its own nodes.
XMN1   ncore ncore vss   vss  sg13_lv_nmos w=1u   l=2u   ng=1     $ half a 2u/2u unit
XMN2_1 pdrn  ncore rsrc  vss  sg13_lv_nmos w=1u   l=2u   ng=1     $ four units about XMN1
XMN2_2 pdrn  ncore rsrc  vss  sg13_lv_nmos w=1u   l=2u   ng=1
XMN2_3 pdrn  ncore rsrc  vss  sg13_lv_nmos w=1u   l=2u   ng=1
XMN2_4 pdrn  ncore rsrc  vss  sg13_lv_nmos w=1u   l=2u   ng=1
XMN3   pgate ena   pdrn  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1    $ power-down stack
XMR    shift shift ncore vss  sg13_lv_nmos w=1u   l=2u   ng=1     $ replica of one XMH unit
XMP1   shift pgate vdda  vdda sg13_lv_pmos w=1u   l=4u   ng=1
XMP2   pgate pgate vdda  vdda sg13_lv_pmos w=1u   l=4u   ng=1
XR1    rsrc  vss   vss   rppd w=0.5u l=11.05u b=31 ps=0.18u       $ 376 um in 32 strips, 0.83 uA per unit at tt

* --------------------------------------------------------------------------
* Output
* --------------------------------------------------------------------------
* XMH sits one XMR drop below shift, so nbias equals ncore and XMN4 carries
* twice the core current. The tail gates on nbias settle through XMH and
* XMN4, outside the core loop.
XMC    fdrn  enb   vdda  vdda sg13_lv_pmos w=1u   l=0.13u ng=1    $ XMH leaks 17 nA without it
XMH_1  fdrn  shift nbias vss  sg13_lv_nmos w=1u   l=2u   ng=1     $ two XMR units
XMH_2  fdrn  shift nbias vss  sg13_lv_nmos w=1u   l=2u   ng=1
XMN4   nbias nbias vss   vss  sg13_lv_nmos w=2u   l=2u   ng=1     $ one mirror unit, as the tail units

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* kick is held high in power-down, so XMS1 pulls pgate down as soon as ena
* rises. XMS2 ends the kick once ncore is up. The starved XMS3 keeps the
* kick on from the all-off state during a supply ramp with en high.
XMS1 pgate kick  ksrc  vss  sg13_lv_nmos w=0.3u  l=1u    ng=1
XMS6 ksrc  ena   ncore vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMS2 kick  ncore ksnk  vss  sg13_lv_nmos w=1u    l=0.5u  ng=1     $ at 0.13u it never let go
XMS7 ksnk  ena   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1     $ power-down stack
XMS3 kick  ncore vdda  vdda sg13_lv_pmos w=0.15u l=15u   ng=1     $ 0.19 uA at tt, small gate

* power-down clamps
XMD1 nbias enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD3 ncore enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD4 shift enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD2 pgate ena  vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends bias
