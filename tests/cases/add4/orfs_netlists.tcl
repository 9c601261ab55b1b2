# The block's add4 netlist written back the way ORFS writes a final netlist, with and without power pins
set root $::env(ROOT)
set output $::env(OUTPUT)

read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $root/lef/re12site.lef
foreach cell {inv_1 clkbuf_8 fa_1 tap} {
  read_lef $root/lef/re12_$cell.lef
}
read_liberty $root/lib/re12__tt_025C_1v80.lib
read_verilog $root/blocks/add4/add4.v
link_design add4

# well ties, as tapcell would add them
set block [ord::get_db_block]
set tap [[ord::get_db] findMaster re12_tap]
foreach name {TAP_0 TAP_1} {
  odb::dbInst_create $block $tap $name
}

# power nets, as a platform's pdn.tcl connects them
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# ORFS's final report removes its physical-only masters, which in our library is re12_tap
write_verilog -remove_cells {re12_tap} $output/add4_final.v
write_verilog -include_pwr_gnd $output/add4_final_power.v
