# Routed timing of tupix_ctrl at the slow and fast corners: parasitics extracted from the routed
# database with the platform's OpenRCX rules, the project's SDC (its 5 % derate included), clocks
# propagated; one line a corner for tupix/flow.py (openroad -exit flow/sta.tcl, environment as set there)

define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(ROUTED_ODB)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(STA_DIR)/tupix_ctrl.spef
read_spef $::env(STA_DIR)/tupix_ctrl.spef

# every endpoint must be constrained, or its slack would be missing from the worst
# (check_setup: no unconstrained endpoint, port without delay, unclocked register or loop)
if {[check_setup -verbose]} {
  puts "tupix_sta check_setup clean"
} else {
  puts "tupix_sta check_setup dirty"
}

foreach corner {slow fast} {
  foreach {kind delay} {setup max hold min} {
    # the worst path of each path group (the clock's, and the bounded asynchronous inputs')
    set ends [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -sort_by_slack]
    if {[llength $ends] == 0} {
      error "no $kind path at the $corner corner"
    }
    set slack($kind) [get_property [lindex $ends 0] slack]
    foreach end $ends {
      puts [format "tupix_sta path %s %s %s %.4f" $corner $kind \
        [get_full_name [get_property $end endpoint]] [get_property $end slack]]
    }
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded \
      -fields {slew cap input_pin} -digits 3
  }
  puts [format "tupix_sta corner %s setup_ns %.4f hold_ns %.4f" $corner $slack(setup) $slack(hold)]
}
puts "tupix_sta end"
