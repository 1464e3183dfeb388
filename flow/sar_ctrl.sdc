# ==========================================================================
# sar_ctrl.sdc    Timing constraints of the SAR controller
# ==========================================================================
set clk_period 62.5

# --------------------------------------------------------------------------
# Clocks
# --------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]

# strobe (decide & en & ~clk) is a gated copy of the low phase and clocks the
# analog latch, so it is a generated clock on its port. -combinational keeps
# its latency on the gate path, not through the decide register.
create_generated_clock -name strobe -source [get_ports clk] -divide_by 1 -invert \
  -combinational [get_ports strobe]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# --------------------------------------------------------------------------
# Strobe gate
# --------------------------------------------------------------------------
# OpenSTA infers no clock gating check on a gate that feeds a port, so the
# gate is found behind the strobe port's buffers and checked by hand.
proc strobe_gate_inputs {} {
  set net [get_nets strobe]
  while {1} {
    set driver [get_pins -of_objects $net -filter "direction == output"]
    set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
    if {[llength $inputs] != 1} {
      return $inputs
    }
    set net [get_nets -of_objects $inputs]
  }
}

set gate_clock   {}
set gate_enables {}
foreach pin [strobe_gate_inputs] {
  if {[llength [get_property $pin clocks]]} {
    lappend gate_clock $pin
  } else {
    lappend gate_enables $pin
  }
}
if {[llength $gate_clock] != 1 || [llength $gate_enables] == 0} {
  error "strobe gate not found behind the strobe port"
}

# Each enable (decide, en) must settle before clk falls and opens the gate,
# and must not move until the rising edge that launched it has closed the
# gate, or the strobe glitches. OpenSTA relates a data check to the edge
# before launch, so the setup moves on to the opening edge and the hold on
# to the closing edge at launch.
foreach pin $gate_enables {
  set_data_check -from $gate_clock -to $pin -setup 0.0
  set_data_check -from $gate_clock -to $pin -hold  0.0
  set_multicycle_path -setup  1 -through $pin
  set_multicycle_path -hold  -1 -through $pin
}

# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------
set host_inputs [get_ports {rst_n en start full_only}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Host registers on clk drive these. A third of the cycle covers their
# clock-to-output and the wire.
set_input_delay -clock clk -max 20.0 $host_inputs
set_input_delay -clock clk -min 1.0  $host_inputs

# cmp is the SR output of the latch, which moves only after the strobe rises
# (the falling edge of clk) and is read on the next rising edge. Regeneration
# takes at most 5 ns at ss_cold, and 10 ns leaves margin for the SR stage.
set_input_delay -clock strobe -max 10.0 [get_ports cmp]
set_input_delay -clock strobe -min 0.0  [get_ports cmp]

# --------------------------------------------------------------------------
# Outputs
# --------------------------------------------------------------------------
set analog_outputs [get_ports {sample b[*] win boost wbias}]
set host_outputs   [get_ports {dout[*] valid delta}]

# Each output drives a buffer of the next block over a short wire (20 fF).
set_load 0.02 [all_outputs]

# The DAC and bias lines must switch within 4 ns of their edge, while the
# pre-amplifier is still equalized (its pulse lasts at least 4 ns).
set_output_delay -clock clk -max [expr {$clk_period - 4.0}] $analog_outputs
set_output_delay -clock clk -min 0.0                        $analog_outputs

# rst_top comes from the falling-edge register and gets the same 4 ns from
# that edge, so the top plate opens well ahead of the sample edge.
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - 4.0}] [get_ports rst_top]
set_output_delay -clock clk -clock_fall -min 0.0                        [get_ports rst_top]

# Host registers take the code on the next rising edge and keep half the
# cycle for their own input paths.
set_output_delay -clock clk -max [expr {$clk_period / 2}] $host_outputs
set_output_delay -clock clk -min 0.0                     $host_outputs

# --------------------------------------------------------------------------
# Derates
# --------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
