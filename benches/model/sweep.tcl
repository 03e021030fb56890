# sweep: every step between the nine taps of 0.5 to 2.5 V, both ways, on the model, and three
# of them on the transistors beside it; writes sweep.csv in the run folder
source [file join [file dirname [info script]] blocks.tcl]

set taps {0.5 0.75 1.0 1.25 1.5 1.75 2.0 2.25 2.5}
set corner $env(SIGNOFF_CORNER)
set rows [list "corner,view,start_v,final_v,settle_us,model_error_pct,status"]

# one line for each edge of a run, and a failed run for both
proc record {view start final values {errors {}}} {
  global rows corner
  foreach edge {rise fall} from [list $start $final] to [list $final $start] {
    if {[dict exists $values ${edge}_us]} {
      set error {}
      if {[dict exists $errors $edge]} { set error [format %.2f [dict get $errors $edge]] }
      lappend rows "$corner,$view,$from,$to,[format %.4f [dict get $values ${edge}_us]],$error,settled"
    } else {
      lappend rows "$corner,$view,$from,$to,,,[dict get $values failure]"
    }
  }
}

proc attempt {script} {
  if {[catch {uplevel 1 $script} result]} {
    return [dict create failure "failed: [string map {, { }} $result]"]
  }
  return $result
}

if {[catch {set parameters [characterise]} message]} { fail $message }

set worst 0
set modelled [dict create]
foreach start $taps {
  foreach final $taps {
    if {$final <= $start} continue
    set name model_[string map {. p} $start]_[string map {. p} $final]
    set values [attempt {settle_model $name $parameters $start $final}]
    dict set modelled "$start $final" $values
    if {![dict exists $values failure]} {
      foreach edge {rise fall} {
        set worst [expr {max($worst, [dict get $values ${edge}_us])}]
      }
    }
    record model $start $final $values
  }
}

# The largest step, the smallest, and one just beyond the dead zone's widest half (about
# 60 mV) on the transistors, each against the model. The tap steps reuse the model's runs
# above, and a failure on either side is recorded under that side's view.
set worst_error 0
foreach {start final} {0.5 2.5 1.5 1.75 1.5 1.58} {
  set tag [string map {. p} ${start}_$final]
  if {[dict exists $modelled "$start $final"]} {
    set model [dict get $modelled "$start $final"]
  } else {
    set model [attempt {settle_model check_model_$tag $parameters $start $final}]
    if {[dict exists $model failure]} { record model $start $final $model }
  }
  set transistors [attempt {settle_transistors check_transistors_$tag $start $final}]
  if {[dict exists $model failure] || [dict exists $transistors failure]} {
    record transistors $start $final $transistors
    continue
  }
  set errors [settle_error $model $transistors]
  set worst_error [expr {max($worst_error, [dict get $errors worst])}]
  record transistors $start $final $transistors $errors
}

set file [open sweep.csv w]
puts $file [join $rows \n]
close $file

set failures [llength [lsearch -all -glob $rows {*,failed:*}]]
puts "steps = [expr {[llength $rows] - 1}]"
puts "failed_steps = $failures"
puts "worst_model_settle_us = [format %.4f $worst]"
puts "worst_check_error_pct = [format %.2f $worst_error]"
if {$failures} { fail "$failures steps did not settle or did not run; see sweep.csv" }
