# ---------------------------------------------------------------------------
# slack.tcl    worst slack of the routed logic at one corner
# ---------------------------------------------------------------------------
# Each corner is timed in a session of its own, because a generated clock's
# latency mixes the corners when several are loaded together.
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set corner  $::env(TIMING_CORNER)

foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------------------
# constraints as read
# ---------------------------------------------------------------------------
# The comparator clock leaves by its port without an output delay, which is
# the one warning expected here.
set expected "Warning: There is 1 output port missing set_output_delay.
  comparator_clock
Warning: There is 1 unconstrained endpoint.
  comparator_clock
"
with_output_to_variable setup_warnings { check_setup -verbose }
if {$setup_warnings ne $expected} {
    puts "error: check_setup at $corner:\n$setup_warnings"
    exit 1
}

# The gate's data checks must still land on its enable pin.
set gate_output [get_property [get_clocks comparator_clock] sources]
foreach pin [get_pins -of_objects [get_cells -of_objects $gate_output] -filter "direction == input"] {
    if {[get_property $pin clocks] eq ""} {
        set gate_enable $pin
    }
}
foreach check {max min} {
    if {![info exists gate_enable]
        || [llength [find_timing_paths -to $gate_enable -path_delay $check]] == 0} {
        puts "error: no $check check on the comparator clock gate at $corner"
        exit 1
    }
}

# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------
set report $reports/slack_$corner.rpt
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded  > $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $report
report_checks -to $gate_enable -path_delay min_max -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators           >> $report

# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
puts [format "slack %s setup %.4f" $corner [sta::worst_slack -max]]
puts [format "slack %s hold %.4f"  $corner [sta::worst_slack -min]]
