* Stillo convert bench
.include cells.spice
.subckt stillo vdda vss vref vin
Xsw vdda vss sample vin vs sample_switch
.ends
.end
