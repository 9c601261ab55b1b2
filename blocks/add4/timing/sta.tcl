# Carry path of a routed block in OpenSTA, with the block's SPEF
# Inputs come from the environment (sta passes no arguments to a script): TIMING_LIBERTY,
# TIMING_NETLIST, TIMING_SPEF, TIMING_SDC, TIMING_DESIGN, TIMING_FROM and TIMING_TO.

proc fail {message} {
  puts stderr "sta.tcl: $message"
  exit 1
}

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
  return $::env($name)
}

proc input_file {name} {
  set path [setting $name]
  if {![file isfile $path]} {
    fail "$name names $path, which does not exist"
  }
  return $path
}

# sta exits 0 after an error in its script, so every step runs under catch
proc run {} {
  set liberty [input_file TIMING_LIBERTY]
  set netlist [input_file TIMING_NETLIST]
  set spef [input_file TIMING_SPEF]
  set sdc [input_file TIMING_SDC]
  set design [setting TIMING_DESIGN]
  set from [setting TIMING_FROM]
  set to [setting TIMING_TO]

  # design
  read_liberty $liberty
  read_verilog $netlist
  link_design $design
  read_spef $spef
  read_sdc $sdc

  # parasitics
  # Every driver must be annotated. A SPEF of another design, or one cut short, leaves drivers
  # on wire-load estimates without any error from read_spef.
  set annotation [sta::with_output_to_variable text { report_parasitic_annotation }]
  if {![regexp {Found (\d+) unannotated drivers} $text -> missing] \
      || ![regexp {Found (\d+) partially unannotated drivers} $text -> partial]} {
    fail "report_parasitic_annotation gave no count: $text"
  }
  puts "annotation unannotated $missing partial $partial"
  if {$missing != 0 || $partial != 0} {
    fail "$missing drivers are not annotated and $partial only in part, from $spef"
  }

  # port settings
  foreach port [get_ports *] {
    set name [get_full_name $port]
    if {[sta::port_direction $port] eq "input"} {
      puts "slew $name [get_property $port slew_max_rise] [get_property $port slew_max_fall] ns"
    } else {
      puts "load $name [sta::port_ext_pin_cap $port max] F"
    }
  }

  # path, one per edge at the start
  set paths 0
  foreach {edge flag} {rise -rise_from fall -fall_from} {
    set ends [find_timing_paths $flag [get_ports $from] -to [get_ports $to] -path_delay max]
    if {[llength $ends] != 1} {
      fail "[llength $ends] paths from $from ($edge) to $to"
    }
    puts "path $edge"
    foreach point [get_property [lindex $ends 0] points] {
      set pin [$point pin]
      if {[sta::Pin_is_top_level_port $pin]} {
        set master port
      } else {
        set master [get_property [sta::Pin_instance $pin] ref_name]
      }
      puts "point [get_full_name $pin] $master [$point edge] [$point arrival] s"
    }
    incr paths
  }
  puts "paths $paths"
}

sta::set_cmd_units -time ns -capacitance pF
if {[catch run message]} {
  fail $message
}
exit 0
