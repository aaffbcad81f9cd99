# ----------------------------------------------------------------------------
# report.tcl
# Slack of the routed sar_ctrl at one corner
# ----------------------------------------------------------------------------
# One session a corner, so that no clock latency mixes two libraries.
foreach name {REPORT_LIB REPORT_ODB REPORT_SPEF REPORT_SDC} {
    if {![info exists ::env($name)]} {
        puts "report: $name is not set"
        exit 1
    }
}

# ---------------------------------------------------------------- load
read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_SPEF)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- checks
# Drivers without parasitics are counted only where their net has a load:
# the tree builder's dummy loads and unused adder outputs have no wire.
proc load_count {name} {
    if {[string first "/" $name] < 0} {
        set nets [get_nets -quiet $name]
    } else {
        set pins [get_pins -quiet $name]
        if {[llength $pins] == 0} { return 0 }
        set nets [get_nets -quiet -of_objects $pins]
    }
    if {[llength $nets] == 0 || $nets eq "NULL"} { return 0 }
    return [llength [get_pins -quiet -of_objects $nets -filter "direction == input"]]
}

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
    if {[string match " *" $line] && [load_count [string trim $line]] > 0} {
        puts "unannotated loaded driver [string trim $line]"
        incr unannotated
    }
}
puts "unannotated loaded drivers $unannotated"

sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
    puts $problems
}
puts "constraint problems [llength [regexp -all -inline -line {^\S.*$} $problems]]"

# ---------------------------------------------------------------- slack
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# ---------------------------------------------------------------- antennas
puts "antenna nets [check_antennas]"
exit 0
