# Magic script: magic -dnull -noconsole -rcfile KIT.magicrc layout/extract.tcl IN.gds OUT.spice
# Capacitance only. Parallel fingers are merged into one instance with m, so a
# bench evaluates each device once; the kit's mismatch scales with m*w*l, so a
# merged device keeps the statistics of its fingers taken together.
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
ext2spice merge conservative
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
set text [read $file]
close $file
set lines {}
set split 0
foreach line [split $text "\n"] {
  if {[regexp {^(C\d+) (\S+) (\S+) ([0-9.eE+-]+)f?$} $line -> name a b farads]} {
    set pairs [list [list $a $b $farads]]
    foreach side {a b} {
      set next {}
      foreach pair $pairs {
        lassign $pair na nb value
        set node [expr {$side eq "a" ? $na : $nb}]
        if {[dict exists $ends $node]} {
          foreach end [dict get $ends $node] {
            lappend next [expr {$side eq "a" ? [list $end $nb [expr {$value/2.0}]] : [list $na $end [expr {$value/2.0}]]}]
          }
          incr split
        } else {
          lappend next $pair
        }
      }
      set pairs $next
    }
    set k 0
    foreach pair $pairs {
      lassign $pair na nb value
      if {$na ne $nb} { lappend lines [format "%s_%d %s %s %.6gf" $name $k $na $nb $value] }
      incr k
    }
  } else {
    lappend lines $line
  }
}
foreach node [dict keys $ends] {
  if {[regexp "\\m[string map {# \\#} $node]" [join $lines "\n"]]} { error "resistor body $node is still in the netlist" }
}
set file [open $out w]
puts $file [join $lines "\n"]
close $file
puts "RESISTOR BODIES: [dict size $ends] bodies, $split capacitor ends moved"
quit -noprompt
