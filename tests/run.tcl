#!/usr/bin/env tclsh
# Runs each deck in tests/cases and compares what it prints with the deck's own "* expect:" lines.
# "* expect: NAME VALUE TOLERANCE" wants that figure; "* expect: fails" wants a failed measure or an error.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests]
file mkdir $work

# the start-up lines that signoff gives its own runs
# ngspice reads .spiceinit from SPICE_USERINIT_DIR ahead of the current folder, so the cases need not run from $work.
set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init
set env(SPICE_USERINIT_DIR) $work

# a start-up file that ngspice does not read would leave every case on other defaults
set probe [file join $work init_probe.sp]
set fh [open $probe w]
puts $fh "* start-up probe\nv1 a 0 1\n.control\necho init \$num_threads \$ngbehavior\n.endc\n.end"
close $fh
catch {exec -ignorestderr ngspice -b $probe 2>@1} text
if {![regexp -line {^init 1 hsa\s*$} $text]} {
  puts "FAIL ngspice did not read [file join $work .spiceinit]"
  puts "0 passed, 1 failed"
  exit 1
}

proc figures {text} {
  set found {}
  foreach line [split $text \n] {
    if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
      dict set found [string tolower $name] $value
    }
  }
  return $found
}

proc failed {text} {
  return [regexp -line {(?i)^\s*error\M|failed!?\s*$|no such vector|is not available or has zero length|simulation interrupted} $text]
}

set passed 0
set missed 0
foreach deck [lsort [glob -directory [file join $root tests cases] *.sp]] {
  set name [file rootname [file tail $deck]]
  set wants {}
  set fh [open $deck]
  foreach line [split [read $fh] \n] {
    if {[regexp {^\*\s*expect:\s*(.*)$} $line -> want]} { lappend wants $want }
  }
  close $fh
  if {![llength $wants]} {
    puts "FAIL $name: the case states no expectation"
    incr missed
    continue
  }
  set code [catch {exec -ignorestderr ngspice -b $deck 2>@1} text options]
  if {$code && [dict get $options -errorcode] ne "NONE" && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
    puts "FAIL $name: ngspice did not run ($text)"
    incr missed
    continue
  }
  set got [figures $text]
  set problems {}
  foreach want $wants {
    if {$want eq "fails"} {
      if {!$code && ![failed $text]} { lappend problems "expected a failure, but it ran clean" }
      continue
    }
    lassign $want figure value tolerance
    if {$code || [failed $text]} {
      lappend problems "the run failed"
    } elseif {![dict exists $got $figure]} {
      lappend problems "$figure was not printed"
    } elseif {abs([dict get $got $figure] - $value) > $tolerance} {
      lappend problems "$figure = [dict get $got $figure], expected $value +/- $tolerance"
    }
  }
  if {[llength $problems]} {
    puts "FAIL $name: [join [lsort -unique $problems] {; }]"
    incr missed
  } else {
    puts "pass $name"
    incr passed
  }
}
puts "$passed passed, $missed failed"
exit [expr {$missed > 0}]
