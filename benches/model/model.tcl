# model: the Verilog-A model against the transistors on the 0.5 to 2.5 V step and back
source [file join [file dirname [info script]] blocks.tcl]

if {[catch {
  set parameters [characterise]
  set model [settle_model model_settle $parameters 0.5 2.5]
  set transistors [settle_transistors transistor_settle 0.5 2.5]
} message]} {
  fail $message
}

set worst 0
foreach edge {rise fall} {
  set measured [dict get $transistors ${edge}_us]
  set modelled [dict get $model ${edge}_us]
  set error [expr {abs($modelled - $measured) / $measured * 100}]
  if {$error > $worst} { set worst $error }
  puts "transistor_${edge}_us = [format %.4f $measured]"
  puts "model_${edge}_us = [format %.4f $modelled]"
  puts "${edge}_error_pct = [format %.2f $error]"
}
puts "settle_error_pct = [format %.2f $worst]"

# the parameters the model took, in the units of its block decks
puts "gbw_mhz = [format %.4f [expr {[dict get $parameters gbw] / 1e6}]]"
puts "slew_v_us = [format %.4f [expr {[dict get $parameters slew_rate] / 1e6}]]"
puts "tail_capacitance_pf = [format %.3f [expr {[dict get $parameters tail_capacitance] * 1e12}]]"
puts "gate_source_pf = [format %.3f [expr {[dict get $parameters gate_source] * 1e12}]]"
puts "up_drag_pf = [format %.2f [expr {[dict get $parameters up_drag] * 1e12}]]"
puts "class_a_ua = [format %.2f [expr {[dict get $parameters class_a] * 1e6}]]"
puts "quiescent_ua = [format %.2f [expr {[dict get $parameters quiescent] * 1e6}]]"
puts "boost_up_ua = [format %.2f [expr {[dict get $parameters boost_up] * 1e6}]]"
puts "boost_down_ua = [format %.2f [expr {[dict get $parameters boost_down] * 1e6}]]"
foreach name {low middle high} {
  puts "dead_zone_up_${name}_mv = [format %.2f [expr {[dict get $parameters up_$name] * 1e3}]]"
  puts "dead_zone_down_${name}_mv = [format %.2f [expr {[dict get $parameters down_$name] * 1e3}]]"
}
