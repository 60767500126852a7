set corner $::env(TIMING_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# 5% derate on cells and nets
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# the tree's dummy loads drive no net, so they need no parasitics
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {![string match " *" $line] || $name eq ""} continue
  if {[get_nets -quiet -of_objects [get_pins $name]] ne "NULL"} { incr unannotated }
}

sta::with_output_to_variable setup { check_setup -verbose }

puts "timing corner = $corner"
puts "timing unannotated = $unannotated"
puts "timing check_setup begin"
puts -nonewline $setup
puts "timing check_setup end"
puts "timing setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "timing hold_slack_ns = [format %.4f [worst_slack -min]]"

# worst paths, for the record
sta::redirect_file_begin $::env(REPORTS_DIR)/7_timing_$corner.rpt
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded -digits 4
sta::redirect_file_end
