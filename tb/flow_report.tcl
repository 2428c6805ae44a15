# worst slack at each corner, and the routed design's violations, from the flow's final database
set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(SELQUAD_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set setup {}
set hold {}
foreach corner {slow fast} {
    set s [sta::worst_slack -max -corner $corner]
    set h [sta::worst_slack -min -corner $corner]
    puts [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" $corner $s $h]
    lappend setup $s
    lappend hold $h
}

set antenna [check_antennas]

# a signal net with two or more pins and no wire is unrouted
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL" && [$net getSigType] ne "CLOCK"} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} { incr unrouted }
}

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
puts "antenna_nets: $antenna"
puts "unrouted_nets: $unrouted"
