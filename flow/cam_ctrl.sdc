# cam_ctrl_core and cam_ctrl_aon in the routing flow and in its timing report

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Each module has only some of the ports below.
proc cam_ports {names} {
  set found {}
  foreach name $names {
    foreach port [get_ports -quiet $name] {
      lappend found $port
    }
  }
  return $found
}

# awake and run between the halves: see below
if {[llength [get_ports -quiet core_rst_n]] > 0} {
  # cam_ctrl_aon
  set user_inputs [cam_ports {rst_n sleep pgood}]
  set user_outputs [cam_ports {match* ready asleep on}]
  set half_inputs [cam_ports {core_busy core_match*}]
  set half_input_min 0.35
  set half_outputs [cam_ports {core_rst_n accept}]
  set_output_delay -clock clk -max [expr {$clk_period - 1.0}] [get_ports awake]
  set_output_delay -clock clk -min 0.0 [get_ports awake]
  set_load 0.01 [get_ports awake]
  set array_outputs [cam_ports {run drven iso}]
  set word_lines {}
} else {
  # cam_ctrl_core
  set user_inputs [cam_ports {search key* force_all write addr* data*}]
  set user_outputs {}
  set half_inputs [cam_ports {rst_n accept}]
  set half_input_min 0.0
  set_input_delay -clock clk -max 1.0 [get_ports awake]
  set_input_delay -clock clk -min 0.0 [get_ports awake]
  set_input_delay -clock clk -max 2.0 [get_ports run]
  set_input_delay -clock clk -min 0.0 [get_ports run]
  set half_outputs [cam_ports {busy match*}]
  set array_outputs [cam_ports {akey* en1 en2* en3* wdata* wen}]
  set word_lines [cam_ports {wl*}]
}
set match_inputs [cam_ports {m1* m2* m3*}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]

# match outputs of the array
# The array's sense amplifiers are clocked straight from clk, so their timing counts from the edge at
# the port. In the CI run of commit 4509834 (schematic blocks with the drawn segment and receiver, and
# the wire estimates) the last output settled 1.89 ns before its capturing edge at ss_cold, and a high
# output stayed 0.63 ns past its edge at ff_hot after the 0.2 ns that the func bench keeps back for
# the registers. So the latest arrival is the period less 1.89 ns, and the earliest is 0.63 ns.
if {[llength $match_inputs] > 0} {
  set_input_delay -clock clk -max [expr {$clk_period - 1.89}] $match_inputs
  set_input_delay -clock clk -min 0.63 $match_inputs
}

# inputs of the array
# A key must be at its search-line driver by 2 ns: the driver then takes about 1 ns to bring its
# global line to 0.35 V at ss_cold (blk_driver), against the array's 3.0 ns budget, and the
# receivers evaluate from 5 ns. The enables, the write port's data, run, drven and iso get the same
# 2 ns. The loads are the floorplan's route estimates with a few gate inputs.
set_output_delay -clock clk -max [expr {$clk_period - 2.0}] $array_outputs
set_output_delay -clock clk -min 0.0 $array_outputs
set_load 0.02 $array_outputs
foreach {pattern load} {en1 0.07 wen 0.07 iso 0.08 wdata* 0.04 drven 0.03} {
  set ports [cam_ports $pattern]
  if {[llength $ports] > 0} {
    set_load $load $ports
  }
}

# word lines
# A word line is the write address ANDed with the low half of clk, so the decoded address must be
# settled at the falling edge, where the line opens. The output delay counts from that edge, and
# the paths from clk itself then fall into the next cycle.
if {[llength $word_lines] > 0} {
  set_output_delay -clock clk -clock_fall -max 0.0 $word_lines
  set_output_delay -clock clk -clock_fall -min 0.0 $word_lines
  set_load 0.02 $word_lines
}

# user ports
# A fifth of the period outside the macro on every user input and output. The header's on goes with
# them, because sleep reaches it through gates and the header has no clock of its own.
# The earliest change of a user input is that of a register of the user's on clk, a kit
# sg13g2_dfrbpq_1 and the sg13g2_buf_1 that drives the pin in the benches: 0.143 ns at the fast
# corner in OpenSTA. The benches themselves change the inputs half a period after the edge.
set_input_delay -clock clk -max [expr {$clk_period * 0.2}] $user_inputs
set_input_delay -clock clk -min 0.14 $user_inputs
if {[llength $user_outputs] > 0} {
  set_output_delay -clock clk -max [expr {$clk_period * 0.2}] $user_outputs
  set_output_delay -clock clk -min 0.0 $user_outputs
  set_load 0.01 $user_outputs
}

# between the two halves
# Each module is routed alone, so a path from one half to the other gets half the period on each
# side. awake and run are the exceptions, set above: they come from the always-on half's sleep
# register, and awake gates en2 and en3, which must be at the array by 2 ns. So awake must leave the
# always-on half by 1.0 ns, and run by the 2 ns that the array asks of it anyway.
# core_busy and core_match leave registers behind the core's own clock tree. In the routed core at
# the fast corner (make flow-report's timing, with the derate) the earliest of them is at its pin
# 0.40 ns after the edge, so the always-on half takes them from 0.35 ns.
set_input_delay -clock clk -max [expr {$clk_period * 0.5}] $half_inputs
set_input_delay -clock clk -min $half_input_min $half_inputs
set_output_delay -clock clk -max [expr {$clk_period * 0.5}] $half_outputs
set_output_delay -clock clk -min 0.0 $half_outputs
set_load 0.01 $half_outputs

# asynchronous inputs of the always-on half
# rst_n reaches only the reset pins of the two-register synchroniser, which is there to take a release
# at any time. pgood comes from the header's latch, which follows on and not clk. The wake rests on
# pgood settling before the first edge, which t_wake in the datasheet ensures, so no edge can time it.
if {[llength [get_ports -quiet core_rst_n]] > 0} {
  set_false_path -from [get_ports {rst_n pgood}]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
