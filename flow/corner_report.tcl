# POST_FINAL_REPORT_TCL: runs inside the flow's final report step (6_report), after its own
# report_metrics, on the routed layout with the flow's RCX extraction read and the flow's SDC
# (5 % derate) in force. The stock reports give the worst slack over both corners only; this
# names each corner, in reports/.../6_corners.rpt and in the step's metrics (6_report.json).
set rpt [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $rpt "# worst slack per corner and check (ns), after detailed routing, RCX parasitics"
foreach corner [sta::scenes] {
  foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side -corner $corner]
    puts $rpt [format "%s_slack_ns %s %.4f" $check $corner $slack]
    # the step prefixes finish__ to the name
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
    # the plan's THERM budget alone (2.6 ns late, 0.15 ns early after CLK)
    set ends [find_timing_paths -from [get_ports {therm[*]}] -path_delay $side \
                -corner $corner -group_path_count 1]
    if { [llength $ends] != 1 } {
      error "corner_report: no $check path from therm at corner $corner"
    }
    # a path end gives its slack in seconds
    set tslack [sta::time_sta_ui [[lindex $ends 0] slack]]
    puts $rpt [format "therm_%s_slack_ns %s %.4f" $check $corner $tslack]
  }
}

# Coverage: every port has a constrained path, late and early, at each corner (an output
# without an output delay is no endpoint at all, and check_setup says nothing of it), and
# check_setup finds no unclocked or unconstrained register, loop or clock fault.
# An input that drives no pin (logic that synthesis removed as unused) has no path: it is
# listed apart, not as unconstrained.
set open_ports {}
set unused_inputs {}
foreach port [concat [get_ports -quiet [all_inputs -no_clocks]] [get_ports -quiet [all_outputs]]] {
  set name [get_full_name $port]
  set dir [expr { [sta::port_direction $port] eq "input" ? "-from" : "-to" }]
  if { $dir eq "-from" } {
    set net [get_nets -quiet $name]
    if { [llength $net] == 1 && [llength [get_pins -quiet -of_objects $net]] == 0 } {
      lappend unused_inputs $name
      continue
    }
  }
  foreach corner [sta::scenes] {
    foreach side {max min} {
      if { [llength [find_timing_paths $dir $port -path_delay $side -corner $corner]] == 0 } {
        lappend open_ports "$name/$side/$corner"
      }
    }
  }
}
puts $rpt "ports_checked [llength [all_inputs -no_clocks]] inputs [llength [all_outputs]] outputs"
puts $rpt "unused_inputs [llength $unused_inputs] $unused_inputs"
puts $rpt "unconstrained_ports [llength $open_ports] $open_ports"
with_output_to_variable setup_text { check_setup -verbose }
set setup_text [string trim $setup_text]
puts $rpt "check_setup_findings [expr { $setup_text eq {} ? 0 : [llength [split $setup_text \n]] }]"
if { $setup_text ne "" } { puts $rpt $setup_text }
close $rpt
