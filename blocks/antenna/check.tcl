# check_antennas on a routed block, read from its DEF with the technology LEF and our cell LEFs
foreach lef $::env(ANTENNA_LEFS) {
  read_lef $lef
}
read_def $::env(ANTENNA_DEF)

# Gate pins and their antenna models
# check_antennas passes over a gate pin whose LEF pin has no ANTENNAGATEAREA without a word, so
# every gate pin on a signal net is listed here, and each master pin without a model is named.
# A missing ANTENNADIFFAREA on an output only lowers the ratios the kit allows, so it is not
# looked for.
set missing [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" || [$net getSigType] != "SIGNAL" } {
      continue
    }
    set mterm [$iterm getMTerm]
    if { [$mterm getIoType] != "INPUT" } {
      continue
    }
    set master [[$inst getMaster] getName]
    if { [$mterm hasDefaultAntennaModel] } {
      puts "antenna: gate [$inst getName]/[$mterm getName] $master"
    } else {
      dict set missing "$master/[$mterm getName]" 1
    }
  }
}
foreach pin [lsort [dict keys $missing]] {
  puts "antenna: no gate area on $pin"
}

check_antennas -verbose -report_file $::env(ANTENNA_REPORT)
puts "antenna: done"
