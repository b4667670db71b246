# Calibration logic through the kit's stock ORFS flow, slow and fast corners

package require json

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc read_text {path} {
  if {[catch {open $path} handle]} {
    fail "cannot read $path"
  }
  set text [read $handle]
  close $handle
  return $text
}

proc check_number {name value} {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    fail "$name reads \"$value\", not a finite number"
  }
  return $value
}

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)] || $env($name) eq ""} {
    fail "$name is not set"
  }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize $env(SIGNOFF_DIR)]
set orfs [file join $work orfs]
set results [file join $orfs results ihp-sg13g2 calibration base]
set logs [file join $orfs logs ihp-sg13g2 calibration base]
set log [file join $work flow.log]

# Fresh run
file delete -force $orfs
file mkdir $orfs
cd $orfs

# Stock flow
# Yosys's abc can hang when TMPDIR is long and TERM unset, as under signoff.
set env(TMPDIR) /tmp
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$orfs]
if {[catch {exec {*}$command >& $log}]} {
  set lines [split [string trimright [read_text $log]] "\n"]
  puts stderr [join [lrange $lines end-30 end] "\n"]
  fail "the stock flow failed, see $log"
}

# Slack over both corners
set setup {}
set hold {}
set corners 0
foreach line [split [read_text [file join $results 6_corner_slack.txt]] "\n"] {
  if {[llength $line] == 0} {
    continue
  }
  if {[llength $line] != 3} {
    fail "unexpected slack line \"$line\""
  }
  lassign $line corner corner_setup corner_hold
  lappend setup [check_number "setup slack at $corner" $corner_setup]
  lappend hold [check_number "hold slack at $corner" $corner_hold]
  incr corners
}
if {$corners != 2} {
  fail "slack read at $corners corners, not 2"
}

# Router violations
set route [json::json2dict [read_text [file join $logs 5_2_route.json]]]
if {![dict exists $route detailedroute__route__drc_errors]} {
  fail "the router's metrics hold no violation count"
}
set violations [dict get $route detailedroute__route__drc_errors]
if {![string is integer -strict $violations]} {
  fail "the router's violation count reads \"$violations\""
}

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = $violations"
