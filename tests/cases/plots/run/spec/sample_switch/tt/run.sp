* Stillo sample_switch bench
.include cells.spice
.end
