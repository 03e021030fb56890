# model: the Verilog-A model against the transistors on the 0.5 to 2.5 V step and back, and
# on two small steps from mid-range and back
source [file join [file dirname [info script]] blocks.tcl]

set small_steps {1.75 1.58}
if {[catch {
  set parameters [characterise]
  set model [settle_model model_settle $parameters 0.5 2.5]
  set transistors [settle_transistors transistor_settle 0.5 2.5]
  set model_loop [loop model_loop [model_circuit $parameters]]
  set transistor_loop [loop transistor_loop [circuit]]
  set model_quiescent [measure_quiescent model_quiescent [model_circuit $parameters]]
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

# the loop, model against transistors, each load
set loop_errors [loop_error $model_loop $transistor_loop]
foreach load {full pin} {
  puts "transistor_ugf_${load}_mhz = [format %.4f [dict get $transistor_loop ugf_${load}_mhz]]"
  puts "model_ugf_${load}_mhz = [format %.4f [dict get $model_loop ugf_${load}_mhz]]"
  puts "transistor_pm_${load}_deg = [format %.2f [dict get $transistor_loop pm_${load}_deg]]"
  puts "model_pm_${load}_deg = [format %.2f [dict get $model_loop pm_${load}_deg]]"
}
puts "loop_frequency_error_pct = [format %.2f [dict get $loop_errors frequency_pct]]"
puts "loop_margin_error_deg = [format %.2f [dict get $loop_errors margin_deg]]"

# the model's supply current at rest against the quiescent deck's
puts "model_quiescent_ua = [format %.2f [dict get $model_quiescent quiescent_ua]]"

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
  cc_pf cc 1e12 %.3f
  rz_kohm rz 1e-3 %.3f
  gm2_ms gm2 1e3 %.3f
  gate_capacitance_pf gate_capacitance 1e12 %.3f
  gate_out_pf gate_out 1e12 %.3f
  out_capacitance_pf out_capacitance 1e12 %.3f
  gate_conductance_us gate_conductance 1e6 %.3f
  out_conductance_us out_conductance 1e6 %.3f
  mirror_conductance_us mirror_conductance 1e6 %.3f
  mirror_capacitance_pf mirror_capacitance 1e12 %.3f
  channel_feed_pf channel_feed 1e12 %.3f
  detector_mirror_conductance_us detector_mirror_conductance 1e6 %.3f
  detector_mirror_capacitance_pf detector_mirror_capacitance 1e12 %.3f
  input_coupling_pf input_coupling 1e12 %.3f
  input_capacitance_pf input_capacitance 1e12 %.3f
  up_capacitance_pf up_capacitance 1e12 %.3f
  down_capacitance_pf down_capacitance 1e12 %.3f
  up_threshold_v up_threshold 1 %.3f
  down_threshold_v down_threshold 1 %.3f
  up_beta_ua_v2 up_beta 1e6 %.2f
  down_beta_ua_v2 down_beta 1e6 %.2f
  up_clamp_level_v up_clamp_level 1 %.3f
  down_clamp_level_v down_clamp_level 1 %.3f
  up_clamp_beta_ua_v2 up_clamp_beta 1e6 %.2f
  down_clamp_beta_ua_v2 down_clamp_beta 1e6 %.2f
  up_clamp_limit_ua up_clamp_limit 1e6 %.3f
  down_clamp_limit_ua down_clamp_limit 1e6 %.3f
  detector_capacitance_pf detector_capacitance 1e12 %.3f
  detector_gate_pf detector_gate 1e12 %.3f
} {
  puts "$name = [format $format [expr {[dict get $parameters $key] * $scale}]]"
}
foreach name {low middle high} {
  puts "dead_zone_up_${name}_mv = [format %.2f [expr {[dict get $parameters up_$name] * 1e3}]]"
  puts "dead_zone_down_${name}_mv = [format %.2f [expr {[dict get $parameters down_$name] * 1e3}]]"
}
