# The two delay cells of the header's hold delay are placed by hand in the RTL. They are buffers to the
# resizer, so they are marked dont_touch before it runs. The core's reset buffer is left to the
# resizer, which builds its own tree for the 105 reset pins, and a dont_touch there stops hold repair
# on rst_n (RSZ-3009).
set wanted [dict create cam_ctrl_core 0 cam_ctrl_aon 2]
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  set name [string map {\\ {}} [$inst getName]]
  if { [regexp {^hold\.(first|second)_delay$} $name] } {
    puts "keep $name ([[$inst getMaster] getName])"
    $inst setDoNotTouch 1
    incr kept
  }
}
if { $kept != [dict get $wanted $::env(DESIGN_NAME)] } {
  error "kept $kept hand-placed cells in $::env(DESIGN_NAME)"
}
