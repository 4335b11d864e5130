set corner $::env(BUNSYNC_CORNER)
set results $::env(BUNSYNC_RESULTS)

# one corner alone, routed parasitics
foreach library $::env(BUNSYNC_LIBERTY) {
  read_liberty $library
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(BUNSYNC_SDC)
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1

# worst slack of each capturing clock, setup and hold, in ns
proc worst_by_clock {delay} {
  set worst [dict create]
  foreach end [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1] {
    set clock [$end target_clk]
    set name [expr {$clock eq "NULL" ? "unclocked" : [get_property $clock name]}]
    set slack [expr {[$end slack] * 1e9}]
    if {![dict exists $worst $name] || $slack < [dict get $worst $name]} {
      dict set worst $name $slack
    }
  }
  return $worst
}

set lines {}
if {$corner ne "typical"} {
  foreach {check delay} {setup max hold min} {
    dict for {clock slack} [worst_by_clock $delay] {
      lappend lines [format "%s %s %s %.4f" $corner $check $clock $slack]
    }
  }
  report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 1
  report_checks -path_delay min -group_path_count 3 -digits 1
}

# power in lock
# fb_clk runs at the reference rate in lock, and cfg_clk keeps running at 100 MHz for the clock
# monitors, which overstates a bus clock that is stopped between accesses. Every net other
# than a clock is given 0.1 transitions per 4 ns cycle (vectorless).
if {$corner eq "typical"} {
  create_clock -name fb_clk -period 4000 [get_ports fb_clk]
  set_power_activity -global -activity 0.1
  report_power -digits 6 > $::env(BUNSYNC_POWER)
}

set report [open $::env(BUNSYNC_REPORT) w]
foreach line $lines {
  puts $report $line
}
puts $report "end $corner"
close $report
