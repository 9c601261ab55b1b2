# Resizer steps stand down
# The resizer sets every cell whose name holds CLKBUF aside for clock nets, so it finds no data
# buffer in re12, and repair_design, repair_timing and clock_tree_synthesis all stop with RSZ-0022.
# Our blocks are planned cell by cell and must keep every instance, so this hook, sourced before
# floorplan, resize and cts, puts a note in place of each of them. Global route skips its repair
# through SKIP_INCREMENTAL_REPAIR.
proc repair_timing_helper { args } {
  puts "re12: repair_timing skipped, the library has no data buffer"
}

proc repair_design_helper { } {
  puts "re12: repair_design skipped, the library has no data buffer"
}

# A block with registers needs a real clock tree, so it stops here rather than go on without one
proc clock_tree_synthesis { args } {
  if { [llength [all_registers]] > 0 } {
    error "re12: clock_tree_synthesis cannot run without a data buffer, and the block has registers"
  }
  puts "re12: clock_tree_synthesis skipped, the block has no register"
}
