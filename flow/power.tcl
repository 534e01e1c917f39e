set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(TT_LIBERTY)
read_spef $results/6_final.spef
read_sdc $results/6_1_fill.sdc

# activity of the row
# The comparator outputs change at most once a row of 16 cycles and the load strobe rises and
# falls in one, so the inputs get two transitions a row. rst_n holds through a burst.
set_power_activity -input -activity 0.125
set_power_activity -input_ports rst_n -activity 0

# encoder registers
set registers [get_cells {core.encoder.*}]

# gates between the decision and bin registers
set gates [dict create]
set nets {}
foreach pin [get_pins {core.encoder.decision*/Q}] {
  lappend nets [get_nets -of_objects $pin]
}
while {[llength $nets]} {
  set net [lindex $nets 0]
  set nets [lrange $nets 1 end]
  foreach load [get_pins -of_objects $net -filter "direction==input"] {
    set cell [get_cells -of_objects $load]
    set name [get_full_name $cell]
    if {[dict exists $gates $name] || [string match *df* [get_property $cell ref_name]]} {
      continue
    }
    dict set gates $name 1
    foreach output [get_pins -of_objects $cell -filter "direction==output"] {
      lappend nets [get_nets -of_objects $output]
    }
  }
}

proc print_power {label cells} {
  set internal 0.0
  set switching 0.0
  foreach cell $cells {
    lassign [sta::instance_power $cell [sta::cmd_scene]] cell_internal cell_switching
    set internal [expr {$internal + $cell_internal}]
    set switching [expr {$switching + $cell_switching}]
  }
  puts [format "%s_cells = %d" $label [llength $cells]]
  puts [format "%s_internal_uw = %.3f" $label [expr {$internal * 1e6}]]
  puts [format "%s_switching_uw = %.3f" $label [expr {$switching * 1e6}]]
}

print_power registers $registers
print_power gates [get_cells [dict keys $gates]]
report_power -instances $registers
