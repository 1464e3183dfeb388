* frame of the test deck
.include ../../../spice/cdac.sp
.include ../../../spice/comparator.sp
Vdd vdda 0 {vdd}
