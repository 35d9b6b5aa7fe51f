# worst slack at each corner and the routing checks of the finished register,
# read back from the flow's results (RESULTS_DIR) with the derated SDC
set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# the flow extracts once, and both corners take that extraction
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

foreach corner {slow fast} {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts "flow corner $corner setup [format %.4f $setup] hold [format %.4f $hold]"
}

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "flow unrouted $unrouted"

check_antennas
puts "flow antenna [ant::antenna_violation_count]"
