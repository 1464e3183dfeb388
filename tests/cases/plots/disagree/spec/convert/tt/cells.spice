* The cells of bench convert
* preamp, extracted by Magic
.subckt preamp vdda vss inp inm outp outm nbias boost en clk
X0 outp eqn outm vdda sg13_lv_pmos w=1u l=0.13u
.ends
* latch, extracted by Magic
.subckt latch vdda vss inp inm strobe q
X0 lm lp vdda vdda sg13_lv_pmos w=2u l=0.13u
.ends
* sample_switch
.subckt sample_switch vdda vss sample vin vs
XMI1n sample_b sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
* cdac
.subckt cdac vdda vss vref vs top
C1 top vss 1p
.ends
* bias
.subckt bias vdda vss en nbias
XMB1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
