* ==========================================================================
* sample_switch.sp    Input transmission gate with its driver
* ==========================================================================

.subckt sample_switch vdda vss sample vin vs

* driver
XMI1n sample_b sample vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XMI1p sample_b sample vdda vdda sg13_lv_pmos w=2u   l=0.13u ng=1
XMI2n gate_n sample_b vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=1
XMI2p gate_n sample_b vdda vdda sg13_lv_pmos w=8u   l=0.13u ng=2
XMI3n gate_p gate_n vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=1
XMI3p gate_p gate_n vdda vdda sg13_lv_pmos w=8u   l=0.13u ng=2

* main gate
XMSn vin gate_n vs vss  sg13_lv_nmos w=40u l=0.13u ng=10 $ 2 kOhm at ss_cold
XMSp vin gate_p vs vdda sg13_lv_pmos w=80u l=0.13u ng=20

* wire load estimates
Cw_vin  vin    vss 10f
Cw_vs   vs     vss 10f
Cw_gate gate_n vss 5f

.ends sample_switch
