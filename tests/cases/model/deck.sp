* test deck
.include ../../../spice/cdac.sp
.include ../../../spice/preamp.sp
.include frame.inc
.model sar_logic d_cosim sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
Xdut vdda 0 top cdac
.end
