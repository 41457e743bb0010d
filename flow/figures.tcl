# Routed sinc2_dec at one Liberty corner, with the flow's SPEF and the project's SDC and derate
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "setup_ns = [worst_slack -max]"
puts "hold_ns = [worst_slack -min]"

# layout
puts "antenna_nets = [check_antennas]"

set signal 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} {
        continue
    }
    incr signal
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "signal_nets = $signal"
puts "unrouted_nets = $unrouted"

set die [[ord::get_db_block] getDieArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
puts "die_area_um2 = [expr {double([$die dx]) * [$die dy] / $micron / $micron}]"
puts "cell_area_um2 = [expr {[rsz::design_area] * 1e12}]"
