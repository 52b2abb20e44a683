# ----------------------------------------------------------------------------------------------
# block_route_checks.tcl  Logic block antennas and unrouted nets
# ----------------------------------------------------------------------------------------------
read_db $::env(BLOCK_ODB)

# antennas
set antenna_nets [check_antennas]

# unrouted nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    }
}

puts "antenna_nets = $antenna_nets"
puts "unrouted_nets = $unrouted"
