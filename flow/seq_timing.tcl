# Final sequencer database at one corner, with only that corner's Liberty and parasitics

foreach name {SEQ_LIB SEQ_RCX SEQ_ODB SEQ_SDC SEQ_SPEF SEQ_RESULT} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}

# Design and parasitics
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX)
write_spef $::env(SEQ_SPEF)

# Constraints
# The SPEF is read again after the SDC, because loads set after parasitics are timed
# wrongly until then.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# Checks
# EN is left out of the input-delay check, because it is bounded as an asynchronous input.
set setup_report $::env(SEQ_RESULT).check_setup
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks \
    -no_output_delay > $setup_report
set file [open $setup_report]
set found [string trim [read $file]]
close $file
if {$found ne ""} { error "check_setup: $found" }

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach slack [list $setup $hold] {
    if {![string is double -strict $slack] || abs($slack) > 1e3} { error "no constrained path: slack $slack" }
}

set result [open $::env(SEQ_RESULT) w]
puts $result [format "%.4f %.4f" $setup $hold]
close $result
