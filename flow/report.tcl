# Timing of rx_logic at one corner
read_db $::env(TIMED_ODB)

# One corner a session, because with both loaded a divided clock takes the slow
# corner's latency up to its divider at the fast corner too
set corner $::env(TIMED_CORNER)
define_corners $corner
foreach lib $::env(TIMED_LIB_FILES) { read_liberty -corner $corner $lib }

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

# Worst slack of each check
foreach {check kind} {setup max hold min} {
    set slack [sta::worst_slack -corner $corner -$kind]
    puts [format "slack %s %s %.2f" $check $corner $slack]
}

# Endpoints and paths that no constraint reaches
puts "section constraints"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "section end"
