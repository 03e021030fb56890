# model: the Verilog-A model against the transistors on the 0.5 to 2.5 V step and back, and
# on two small steps from mid-range and back
source [file join [file dirname [info script]] blocks.tcl]

set small_steps {1.75 1.58}
if {[catch {
  set parameters [characterise]
  set model [settle_model model_settle $parameters 0.5 2.5]
  set transistors [settle_transistors transistor_settle 0.5 2.5]
  set small [dict create]
  foreach final $small_steps {
    set tag [string map {. p} $final]
    dict set small $final model [settle_model model_small_$tag $parameters 1.5 $final]
    dict set small $final transistors [settle_transistors transistor_small_$tag 1.5 $final]
  }
} message]} {
  fail $message
}

set errors [settle_error $model $transistors]
foreach edge {rise fall} {
  puts "transistor_${edge}_us = [format %.4f [dict get $transistors ${edge}_us]]"
  puts "model_${edge}_us = [format %.4f [dict get $model ${edge}_us]]"
  puts "${edge}_error_pct = [format %.2f [dict get $errors $edge]]"
}
puts "settle_error_pct = [format %.2f [dict get $errors worst]]"

# each small step up and back, and the worst of them
set small_errors [small_steps_error $small]
foreach final $small_steps {
  set tag [string map {. p} $final]
  foreach edge {rise fall} {
    puts "small_${tag}_transistor_${edge}_us = [format %.4f [dict get $small $final transistors ${edge}_us]]"
    puts "small_${tag}_model_${edge}_us = [format %.4f [dict get $small $final model ${edge}_us]]"
    puts "small_${tag}_${edge}_error_pct = [format %.2f [dict get $small_errors $final $edge]]"
  }
}
puts "small_steps_error_pct = [format %.2f [dict get $small_errors worst]]"

# the parameters the model took, in the units of its block decks
foreach {name key scale format} {
  gbw_mhz gbw 1e-6 %.4f
  slew_v_us slew_rate 1e-6 %.4f
  tail_capacitance_pf tail_capacitance 1e12 %.3f
  gate_source_pf gate_source 1e12 %.3f
  class_a_ua class_a 1e6 %.2f
  quiescent_ua quiescent 1e6 %.2f
  detector_tail_ua detector_tail 1e6 %.2f
  detector_gm_us detector_gm 1e6 %.2f
  ratio_up ratio_up 1 %.2f
  ratio_down ratio_down 1 %.2f
  detector_capacitance_pf detector_capacitance 1e12 %.3f
  detector_gate_pf detector_gate 1e12 %.3f
} {
  puts "$name = [format $format [expr {[dict get $parameters $key] * $scale}]]"
}
foreach name {low middle high} {
  puts "dead_zone_up_${name}_mv = [format %.2f [expr {[dict get $parameters up_$name] * 1e3}]]"
  puts "dead_zone_down_${name}_mv = [format %.2f [expr {[dict get $parameters down_$name] * 1e3}]]"
}
