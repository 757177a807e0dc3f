# One routed module at one Liberty corner, with the flow's own extraction: MODULE, CORNER, WORK.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results $::env(WORK)/results/ihp-sg13g2/$::env(MODULE)/base
set liberty [dict get {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
} $::env(CORNER)]

read_liberty $platform/lib/$liberty
read_db $results/6_final.odb
read_sdc [file dirname [info script]]/cam_ctrl.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the lines that tools/flow_report.py reads
puts "corner $::env(CORNER) liberty $liberty"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
