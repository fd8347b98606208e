# ---------------------------------------------------------------------------
# lutra_paths.tcl  OpenSTA: setup and hold through the mapped design
# ---------------------------------------------------------------------------
# run as: sta -no_init -no_splash -exit sta/lutra_paths.tcl, with LUTRA_LIBERTY
# naming the merged subset and LUTRA_NETLIST the netlist that Yosys wrote
set here [file dirname [info script]]

read_liberty $::env(LUTRA_LIBERTY)
read_verilog $::env(LUTRA_NETLIST)
link_design lutra_paths
read_sdc [file join $here lutra_paths.sdc]

# each endpoint and edge, latest and earliest path
set endpoints [concat [all_registers -data_pins] [all_outputs]]
foreach endpoint $endpoints {
  foreach edge {rise fall} {
    puts "lutra endpoint [get_full_name $endpoint] $edge"
    report_checks -path_delay min_max -${edge}_to $endpoint -digits 4
  }
}

# coverage: every cell of the subset starts or ends a reported path
set covered {}
foreach path_end [find_timing_paths -path_delay min_max -group_path_count 1000 \
                    -endpoint_path_count 1] {
  foreach pin [list [get_property $path_end startpoint] [get_property $path_end endpoint]] {
    set name [get_full_name $pin]
    if {[string first / $name] > 0} {
      set instance [string range $name 0 [expr {[string last / $name] - 1}]]
      lappend covered [get_property [get_cells $instance] ref_name]
    }
  }
}
set missing {}
foreach library [get_libs *] {
  foreach cell [get_lib_cells [get_name $library]/*] {
    if {[lsearch -exact $covered [get_name $cell]] < 0} {
      lappend missing [get_name $cell]
    }
  }
}
if {[llength $missing] > 0} {
  puts "Error: no reported path starts or ends at [join $missing {, }]"
  exit 1
}
puts "lutra coverage [lsort -unique $covered]"
