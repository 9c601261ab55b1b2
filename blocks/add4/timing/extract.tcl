# Flat extraction of a routed block with wire resistance and parasitic capacitance, for ngspice
# Inputs come from the environment: EXTRACT_GDS, EXTRACT_TOP and EXTRACT_NETLIST.

proc fail {message} {
  puts "extract.tcl: $message"
  quit -noprompt
}

foreach name {EXTRACT_GDS EXTRACT_TOP EXTRACT_NETLIST} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}
set top $::env(EXTRACT_TOP)

if {[catch {
  gds read $::env(EXTRACT_GDS)
  if {[lsearch [cellname list allcells] $top] < 0} {
    error "the GDS has no cell $top"
  }
  load $top

  # flatten the cells into the routing
  # flatten prefixes each cell's own labels with its instance name, so the many A and Y labels
  # of the cells stay apart and only the block's ports keep their names.
  flatten ${top}_flat
  load ${top}_flat
  select top cell

  # resistance and every coupling capacitance
  # extresist reads the .sim netlist, so ext2sim must run first, with the labels kept
  extract style ngspice()
  extract do resistance
  extract all
  ext2sim labels on
  ext2sim
  extresist tolerance 10
  extresist all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice extresist on
  ext2spice -o $::env(EXTRACT_NETLIST)
} message]} {
  fail $message
}
puts "extract.tcl: done"
quit -noprompt
