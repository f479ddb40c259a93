# Magic script: magic -dnull -noconsole -rcfile KIT.magicrc layout/extract.tcl IN.gds OUT.spice
# Capacitance only. Parallel fingers are merged into one instance with m, so a
# bench evaluates each device once. The kit's mismatch scales with m*w*l, so a
# merged device keeps the area of its fingers, though with one width draw for
# all of them.
lassign [lrange $argv end-1 end] gds out
drc off
crashbackups stop
gds read $gds
load sro_core
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $out

# RESISTOR BODIES
# Magic gives each rhigh body a node of its own that only capacitors reach, which
# leaves ngspice's operating point singular. Each such capacitor is split
# between the resistor's two ends, half to each.
set ends [dict create]
set file [open sro_core.ext]
foreach line [split [read $file] "\n"] {
  if {[regexp {^device rsubckt rhigh} $line]} {
    set names [regexp -all -inline {"[^"]*"} $line]
    dict set ends [string trim [lindex $names 1] \"] [list [string trim [lindex $names 2] \"] [string trim [lindex $names 3] \"]]
  }
}
close $file
set file [open $out]
set text [string map [list "\n+" " "] [read $file]]
close $file

# PARALLEL FINGERS
# Magic puts the whole diffusion area of a node on one of its devices, so its
# own merge, which keeps the first finger's areas and multiplies them by m,
# can count a node's junction many times over. Fingers with the same
# terminals, width and length are merged here instead, each with the mean of
# the group's areas and perimeters, so the totals stay as drawn. The kit's
# pre-layout overlap and fringe terms stay on: Magic finds no coupling from a
# gate to the contacts and metal beside it, which those terms stand for.
proc si {value} {
  regexp {^([0-9.eE+-]+)([fpnum]?)$} $value -> number unit
  return [expr {$number * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1} $unit]}]
}
set groups [dict create]
set order {}
set lines {}
foreach line [split $text "\n"] {
  if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*)$} $line -> name d g s b model rest]} {
    set values [dict create]
    foreach pair $rest { lassign [split $pair =] key value; dict set values $key [si $value] }
    set areas [list [dict get $values ad] [dict get $values as] [dict get $values pd] [dict get $values ps]]
    if {[string compare $d $s] > 0} {
      lassign [list $s $d] d s
      set areas [list [lindex $areas 1] [lindex $areas 0] [lindex $areas 3] [lindex $areas 2]]
    }
    set key [list $model $d $g $s $b [dict get $values w] [dict get $values l]]
    if {![dict exists $groups $key]} { dict set groups $key {0 0 0 0 0}; lappend order $key; lappend lines "@$key" }
    set sums [dict get $groups $key]
    set next [list [expr {[lindex $sums 0]+1}]]
    foreach sum [lrange $sums 1 end] area $areas { lappend next [expr {$sum + $area}] }
    dict set groups $key $next
  } else {
    lappend lines $line
  }
}
set merged {}
set index 0
foreach line $lines {
  if {[string index $line 0] eq "@"} {
    set key [string range $line 1 end]
    lassign $key model d g s b w l
    lassign [dict get $groups $key] count ad as pd ps
    lappend merged [format "XM%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g m=%d" \
      [incr index] $d $g $s $b $model [expr {$ad/$count}] [expr {$pd/$count}] [expr {$as/$count}] [expr {$ps/$count}] $w $l $count]
  } else {
    lappend merged $line
  }
}
set text [join $merged "\n"]
puts "PARALLEL FINGERS: [llength $order] devices"

# a node and its weight, or a resistor body's two ends at half each
proc shares {node} {
  if {![dict exists $::ends $node]} { return [list $node 1.0] }
  lassign [dict get $::ends $node] one two
  return [list $one 0.5 $two 0.5]
}
set lines {}
set moved 0
foreach line [split $text "\n"] {
  if {![regexp {^(C\d+) (\S+) (\S+) ([0-9.eE+-]+)f?$} $line -> name a b farads]} {
    lappend lines $line
    continue
  }
  if {[dict exists $ends $a] || [dict exists $ends $b]} { incr moved }
  set k 0
  foreach {na wa} [shares $a] {
    foreach {nb wb} [shares $b] {
      if {$na ne $nb} { lappend lines [format "%s_%d %s %s %.6gf" $name $k $na $nb [expr {$farads*$wa*$wb}]] }
      incr k
    }
  }
}
foreach node [dict keys $ends] {
  if {[regexp "\\m[string map {# \\#} $node]" [join $lines "\n"]]} { error "resistor body $node is still in the netlist" }
}

# ORDER
# Magic's output order changes from run to run, and with it ngspice's
# numerics, so elements are written sorted and capacitors renumbered. The two
# nodes of a capacitor also come in either order, so they are sorted first.
set head {}
set devices {}
set capacitors {}
set tail {}
foreach line $lines {
  switch -regexp -- $line {
    {^X} { lappend devices $line }
    {^C} { lappend capacitors [concat [lsort [lrange $line 1 2]] [lrange $line 3 end]] }
    {^\.ends} { lappend tail $line }
    default { if {$tail eq ""} { lappend head $line } }
  }
}
set lines $head
set index 0
foreach device [lsort -index 1 [lmap line $devices { list [lindex $line 0] [lrange $line 1 end] }]] {
  lassign $device name rest
  if {[string match XM* $name]} { set name XM[incr index] }
  lappend lines "$name [join $rest]"
}
set index 0
foreach capacitor [lsort $capacitors] { lappend lines "C[incr index] [join $capacitor]" }
set lines [concat $lines $tail]
set file [open $out w]
puts $file [join $lines "\n"]
close $file
puts "RESISTOR BODIES: [dict size $ends] bodies, $moved capacitors moved to their ends"
quit -noprompt
