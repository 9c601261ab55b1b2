# The routed block of a final ODB as DEF, so the check can read it under LEFs of its own choosing
read_db $::env(ANTENNA_ODB)
write_def $::env(ANTENNA_DEF)
puts "antenna: def written"
