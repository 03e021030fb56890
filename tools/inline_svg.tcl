#!/usr/bin/env tclsh
# Writes xschem's SVG with each class's style copied into the elements that use it, since
# ImageMagick's own SVG reader stops on xschem's style sheet ("nested too deeply").
# Usage: tclsh tools/inline_svg.tcl in.svg out.svg

lassign $argv source target
set fh [open $source]
set text [read $fh]
close $fh

if {![regexp {<style type="text/css">(.*?)</style>} $text -> sheet]} {
  puts stderr "inline_svg: no style sheet in $source"
  exit 1
}
set styles [dict create]
foreach {- name body} [regexp -all -inline {\.(\w+)\s*\{([^\}]*)\}} $sheet] {
  dict set styles $name [string trim [regsub -all {\s+} $body { }]]
}
regsub {<style type="text/css">.*?</style>} $text {} text
# An element's own style comes after its class's, so it still wins.
foreach name [dict keys $styles] {
  set style [dict get $styles $name]
  regsub -all "class=\"$name\"(\[^>\]*?)style=\"" $text "\\1style=\"$style " text
  set text [string map [list "class=\"$name\"" "style=\"$style\""] $text]
}
if {[regexp {class="(\w+)"} $text -> left]} {
  puts stderr "inline_svg: class $left has no style in $source"
  exit 1
}
set fh [open $target w]
puts -nonewline $fh $text
close $fh
