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

# output delays from the launching lclk edge (rise or fall) to each port, late and early
set half [expr {[get_property [get_clocks lclk] period] / 2.0}]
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
        foreach pe [find_timing_paths $from [get_clocks lclk] -to $port -path_delay $delay \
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

# the extraction's own wire total of each net, fF
proc spef_wire_caps { path } {
  set f [open $path]
  set text [read $f]
  close $f
  if { ![regexp -line {^\*C_UNIT\s+([0-9.eE+-]+)\s+(FF|PF|F)\s*$} $text -> cu unit] } {
    puts stderr "flow report: no *C_UNIT in $path"
    exit 1
  }
  set scale [expr {$cu * [dict get {FF 1.0 PF 1e3 F 1e15} $unit]}]
  set names {}
  foreach {- key name} [regexp -all -inline -line {^(\*[0-9]+)\s+(\S+)\s*$} $text] {
    dict set names $key [string map {\\ {}} $name]
  }
  set caps {}
  foreach {- key c} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+([0-9.eE+-]+)\s*$} $text] {
    if { [dict exists $names $key] } {
      set key [dict get $names $key]
    }
    dict set caps $key [expr {$c * $scale}]
  }
  return $caps
}

# the analog-facing inputs as placed: each port's net, its pins (the first cell's input, for lclk the
# clock tree's first buffers; the libraries' largest over the corners) and its route (the extraction's)
set spef_caps [spef_wire_caps $::env(ALOM_SPEF)]
foreach port {lclk bb dv sel_q} {
  set net [sta::find_net $port]
  if { $net == "NULL" || [get_ports -quiet $port] == {} } {
    puts stderr "flow report: no port net $port"
    exit 1
  }
  if { ![dict exists $spef_caps $port] } {
    puts stderr "flow report: no parasitics for $port in $::env(ALOM_SPEF)"
    exit 1
  }
  set loads [sta::net_load_pins $net]
  if { $loads == {} } {
    puts stderr "flow report: $port drives no pin"
    exit 1
  }
  set pin 0.0
  set sta_wire 0.0
  foreach c $corners {
    set sc [sta::find_scene $c]
    set pin [expr {max($pin, 1e15 * [$net pin_capacitance $sc max])}]
    set sta_wire [expr {max($sta_wire, 1e15 * [$net wire_capacitance $sc max])}]
    report_to in_net_${port}_$c.rpt { report_net -corner $c -digits 4 $port }
  }
  set wire [dict get $spef_caps $port]
  # the analyser's largest wire figure is the extraction's, or it did not annotate this net
  if { $pin <= 0.0 || $wire <= 0.0 || abs($sta_wire - $wire) > 0.02 * $wire + 1e-4 } {
    puts stderr [format "flow report: %s pin %.4f fF, wire %.4f fF (the analyser's %.4f fF)" \
                   $port $pin $wire $sta_wire]
    exit 1
  }
  figure in_${port}_pin_ff [format %.3f $pin]
  figure in_${port}_wire_ff [format %.3f $wire]
  figure in_${port}_loads [llength $loads]
  figure in_${port}_total_ff [format %.3f [expr {$pin + $wire}]]
}
close $out
