# Layer RC of the kit's hd metal stack, which is ours, as ORFS's sky130hd platform sets it
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
