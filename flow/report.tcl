# Timing of rx_logic at each corner
read_db $::env(TIMED_ODB)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_sdc $::env(TIMED_SDC)
if {[info exists ::env(TIMED_SPEF)]} {
    read_spef $::env(TIMED_SPEF)
    set_propagated_clock [all_clocks]
}

# Print the derates as the timer holds them
write_sdc -no_timestamp $::env(HELD_SDC)
puts "section derates"
set held [open $::env(HELD_SDC)]
foreach line [split [read $held] "\n"] {
    if {[string match "set_timing_derate*" $line]} { puts "held: $line" }
}
close $held

# Worst slack of each check at each corner
foreach corner {slow fast} {
    foreach {check kind} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$kind]
        puts [format "slack %s %s %.2f" $check $corner $slack]
    }
}

# Endpoints and paths that no constraint reaches
puts "section constraints"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "section end"
