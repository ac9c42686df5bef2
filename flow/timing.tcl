# Times the routed sequencer at one corner: run by flow/run.sh as
#   openroad -exit -no_init timing.tcl   with SAITH_ODB, SAITH_SPEF, SAITH_SDC, SAITH_LIB set.
# One Liberty view loaded, parasitics from the flow's extraction of the final database,
# the 5% derate (flow/constraint.sdc has it too; set here so that no figure is read without it).
read_db $::env(SAITH_ODB)
read_liberty $::env(SAITH_LIB)
read_sdc $::env(SAITH_SDC)
read_spef $::env(SAITH_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
check_setup -verbose
# A design with no timed endpoint would read as infinite slack: print no figure then.
set endpoints [llength [sta::endpoints]]
puts "endpoints = $endpoints"
if { $endpoints > 0 } {
    puts "corner_setup_ns = [format %.3f [sta::worst_slack -max]]"
    puts "corner_hold_ns = [format %.3f [sta::worst_slack -min]]"
}
