set corners {slow fast typ}
define_corners {*}$corners
foreach c $corners {
  foreach lib $::env(ALOM_[string toupper $c]_LIBS) {
    read_liberty -corner $c $lib
  }
}
read_db $::env(ALOM_ODB)
read_sdc $::env(ALOM_SDC)
set_propagated_clock [all_clocks]
# one extraction serves every corner: asap7 has one set of wire rules
read_spef $::env(ALOM_SPEF)

set out [open $::env(ALOM_FIGURES) w]
proc figure { name value } {
  puts $::out "$name = $value"
}
proc ns { ps } { format %.4f [expr {$ps / 1000.0}] }

proc report_to { file body } {
  sta::redirect_string_begin
  uplevel 1 $body
  set text [sta::redirect_string_end]
  set f [open $::env(ALOM_REPORTS)/$file w]
  puts -nonewline $f $text
  close $f
  return $text
}

# slack at each of the flow's corners (recovery and removal included)
foreach c $corners {
  set setup($c) [sta::worst_slack -max -corner $c]
  set hold($c) [sta::worst_slack -min -corner $c]
  figure setup_slack_${c}_ns [ns $setup($c)]
  figure hold_slack_${c}_ns [ns $hold($c)]
}
figure setup_slack_ns [ns [expr {min($setup(slow), $setup(fast))}]]
figure hold_slack_ns [ns [expr {min($hold(slow), $hold(fast))}]]

set failing 0
foreach c {slow fast} {
  foreach {kind delay} {setup max hold min} {
    set n [llength [find_timing_paths -path_delay $delay -corner $c -slack_max -0.0001 \
                      -group_path_count 100000 -endpoint_path_count 1]]
    figure ${kind}_fail_endpoints_$c $n
    incr failing $n
    report_to ${kind}_$c.rpt {
      report_checks -path_delay $delay -corner $c -group_path_count 20 -fields {slew cap fanout}
    }
  }
}

# constraints: every endpoint timed, no clock missing, no loop
set text [report_to check_setup.rpt {
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}]
set issues [regexp -all -line {^.*\S.*$} $text]
figure check_setup_issues $issues
figure failures [expr {$failing + $issues}]

# electrical limits: the libraries' and the SDC's, over the corners
set counts {}
foreach check {max_slew max_capacitance max_fanout} {
  set text [report_to $check.rpt {
    report_check_types -$check -violators
  }]
  set n [regexp -all -line {\(VIOLATED\)$} $text]
  figure ${check}_violations $n
  lappend counts $n
}
set drc -1
if { [file exists $::env(ALOM_DRC)] } {
  set f [open $::env(ALOM_DRC)]
  set text [read $f]
  close $f
  set drc [regexp -all -line {^\s*violation type} $text]
  if { $drc == 0 && [regexp {\S} $text] } {
    puts stderr "flow report: unread lines in $::env(ALOM_DRC)"
    exit 1
  }
}
figure drc_violations $drc
if { $drc < 0 } {
  puts stderr "flow report: no routing DRC report at $::env(ALOM_DRC)"
  exit 1
}
set antenna -1
if { [file exists $::env(ALOM_ANTENNA)] } {
  set f [open $::env(ALOM_ANTENNA)]
  # the last check, after detailed routing
  foreach {- n} [regexp -all -inline {ANT-0002\] Found ([0-9]+) net violations} [read $f]] {
    set antenna $n
  }
  close $f
}
figure antenna_violations $antenna
if { $antenna < 0 } {
  puts stderr "flow report: no antenna count in $::env(ALOM_ANTENNA)"
  exit 1
}
figure violations [expr {$drc + $antenna + [tcl::mathop::+ {*}$counts]}]

# power at 312.5 MHz with the analyser's default activity
foreach c $corners {
  report_to power_$c.rpt { report_power -corner $c }
  lassign [sta::design_power [sta::find_scene $c]] internal switching leakage total
  figure power_${c}_mw [format %.4f [expr {$total * 1e3}]]
  if { $c == "typ" } {
    figure power_mw [format %.4f [expr {$total * 1e3}]]
    figure power_leakage_uw [format %.3f [expr {$leakage * 1e6}]]
  }
}

# output delays from the launching rclk edge (rise or fall) to each port, late and early
set half [expr {[get_property [get_clocks rclk] period] / 2.0}]
set csv [open $::env(ALOM_REPORTS)/out_delays.csv w]
puts $csv "port,corner,min_ps,max_ps"
set groups {osc_en ld rep_en pd_en int_sel up_sel dn_sel band nsel}
foreach c $corners {
  foreach g $groups {
    set lo($g) 1e9
    set hi($g) -1e9
  }
  foreach port [all_outputs] {
    set name [get_full_name $port]
    if { ![regexp {^([a-z_]+)(\[[0-9]+\])?$} $name -> g] || [lsearch -exact $groups $g] < 0 } {
      continue
    }
    set d(min) {}
    set d(max) {}
    foreach delay {min max} {
      foreach {from edge} [list -rise_from 0.0 -fall_from $half] {
        foreach pe [find_timing_paths $from [get_clocks rclk] -to $port -path_delay $delay \
                      -corner $c -group_path_count 1 -endpoint_path_count 1] {
          set arr [get_property [lindex [get_property $pe points] end] arrival]
          lappend d($delay) [expr {$arr - $edge}]
        }
      }
    }
    if { $d(min) == {} || $d(max) == {} } {
      puts stderr "flow report: no timed path to $name at $c"
      exit 1
    }
    set dmin [tcl::mathfunc::min {*}$d(min)]
    set dmax [tcl::mathfunc::max {*}$d(max)]
    puts $csv [format "%s,%s,%.1f,%.1f" $name $c $dmin $dmax]
    set lo($g) [expr {min($lo($g), $dmin)}]
    set hi($g) [expr {max($hi($g), $dmax)}]
  }
  foreach g {osc_en ld rep_en int_sel up_sel dn_sel} {
    figure out_${g}_min_${c}_ps [format %.1f $lo($g)]
    figure out_${g}_max_${c}_ps [format %.1f $hi($g)]
  }
  set ohi($c) [tcl::mathfunc::max {*}[lmap g $groups {set hi($g)}]]
  set olo($c) [tcl::mathfunc::min {*}[lmap g $groups {set lo($g)}]]
}
close $csv
figure out_delay_max_ps [format %.1f $ohi(slow)]
figure out_delay_min_ps [format %.1f $olo(fast)]
close $out
