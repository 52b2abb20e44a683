# ----------------------------------------------------------------------------------------------
# power.tcl            Decimation filter routed power at one corner, vectorless
# ----------------------------------------------------------------------------------------------
source [file join [file dirname [info script]] .. block_read.tcl]

# activity
# A bitstream changes on about half its clocks; dv stays high while the filter converts. The
# flops' and gates' activity is then propagated, not simulated.
set_power_activity -input_ports bs -activity 0.5
set_power_activity -input_ports dv -activity 0.0

with_output_to_variable power { report_power -digits 6 }
puts $power

# figures
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power -> total]} {
    error "no total in report_power"
}
puts [format "power_uw = %.1f" [expr {$total * 1e6}]]
