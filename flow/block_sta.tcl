# ----------------------------------------------------------------------------------------------
# block_sta.tcl        Logic block routed timing at one corner
# ----------------------------------------------------------------------------------------------
source [file join [file dirname [info script]] block_read.tcl]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# every driver annotated
with_output_to_variable annotation { report_parasitic_annotation }
puts -nonewline $annotation
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
    error "parasitics missing on some nets"
}

# every endpoint constrained
with_output_to_variable holes { check_setup -verbose }
if {[string trim $holes] ne ""} {
    puts $holes
    error "check_setup is not clean"
}

# paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f"  [worst_slack -min]]
