* ==========================================================================
* sample_switch.sp    Input transmission gate with its driver
* ==========================================================================

.subckt sample_switch vdda vss sample vin vs

* driver
XMI1n sample_b sample vss  vss  sg13_lv_nmos w=3u   l=0.13u ng=1
XMI1p sample_b sample vdda vdda sg13_lv_pmos w=6u   l=0.13u ng=2
XMI2n gate_n sample_b vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=2 $ 0.2 pF of main NMOS gate
XMI2p gate_n sample_b vdda vdda sg13_lv_pmos w=16u  l=0.13u ng=4
XMI3n gate_p gate_n vss  vss  sg13_lv_nmos w=8u   l=0.13u ng=2 $ 0.4 pF of main PMOS gate
XMI3p gate_p gate_n vdda vdda sg13_lv_pmos w=16u  l=0.13u ng=4

* main gate
XMSn vin gate_n vs vss  sg13_lv_nmos w=100u l=0.13u ng=10 $ 546 Ohm peak at ss_cold, near 0.57 V
XMSp vin gate_p vs vdda sg13_lv_pmos w=200u l=0.13u ng=20 $ twice the NMOS for hole mobility

.ends sample_switch
