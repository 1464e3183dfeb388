* two cells of a sign-off netlist
.subckt cdac vdda vss top
C1 top vss 1p
.ends cdac
.SUBCKT preamp vdda vss inp inm
R1 inp inm 1k
.ends preamp
