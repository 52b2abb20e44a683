# ----------------------------------------------------------------------------------------------
# block_read.tcl       Logic block's routed netlist, parasitics and constraints
# ----------------------------------------------------------------------------------------------
read_liberty $::env(BLOCK_LIB)
read_verilog $::env(BLOCK_NETLIST)
link_design  $::env(BLOCK_TOP)
read_spef    $::env(BLOCK_SPEF)
read_sdc     $::env(BLOCK_SDC)
set_propagated_clock [all_clocks]
