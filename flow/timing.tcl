# ============================================================================
# timing.tcl  routed sequencer timed at one corner
# ============================================================================

# The caller sets LIBERTY, ODB, SPEF, SDC_PATH and RESULT in the environment.
# The figures go to RESULT only when every check below has passed.

# Design and parasitics, with the derates and budgets of the SDC
read_liberty $::env(LIBERTY)
read_db      $::env(ODB)
read_sdc     $::env(SDC_PATH)
set_propagated_clock [all_clocks]
read_spef    $::env(SPEF)

# An unannotated net would be timed with no wire at all
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]
    || $unannotated != 0 || $partial != 0} {
    error "parasitics incomplete: $annotation"
}

# A corner with no constrained path must fail rather than read as a pass
proc worst_slack {delay} {
    set ends [find_timing_paths -path_delay $delay -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint]
    if {[llength $ends] == 0} {
        error "no constrained $delay path"
    }
    set names {}
    set worst ""
    foreach end $ends {
        set slack [get_property $end slack]
        if {![string is double -strict $slack]} {
            error "unreadable $delay slack '$slack'"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
        lappend names [get_full_name [get_property $end endpoint]]
    }
    set expected {}
    foreach object [concat [all_outputs] [all_registers -data_pins]] {
        lappend expected [get_full_name $object]
    }
    foreach name $expected {
        if {$name ni $names} {
            error "no constrained $delay path to $name"
        }
    }
    return $worst
}

set setup [worst_slack max]
set hold  [worst_slack min]

# Reports
report_checks -path_delay max -group_path_count 10 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 10 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
set channel [open $::env(RESULT) w]
puts $channel "setup $setup"
puts $channel "hold $hold"
close $channel
