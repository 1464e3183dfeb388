* The cells of bench sample_switch
* sample_switch
.subckt sample_switch vdda vss sample vin vs
XMI1n sample_b sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
