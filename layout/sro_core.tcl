# Magic script for sro_core: magic -dnull -noconsole -rcfile KIT.magicrc layout/sro_core.tcl OUT.gds
set out [lindex $argv end]
drc off
load sro_core -silent
select top cell
delete
snap internal
set pins {}

# PRIMITIVES
# Every size is in um. A row is one strip of diffusion with vertical gates.
proc r {layer x1 y1 x2 y2} {
  box [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
  paint $layer
}

proc square {layer x y half} {
  r $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# one cut with its two metal pads
proc via {cut lower upper x y} {
  square $cut $x $y 0.1
  square $lower $x $y 0.15
  square $upper $x $y 0.15
}
proc via1 {x y} { via via1 m1 m2 $x $y }
proc via2 {x y} { via via2 m2 m3 $x $y }
proc via3 {x y} { via via3 m3 m4 $x $y }
proc via4 {x y} { via via4 m4 m5 $x $y }

# stacks, with pads of the least area where a metal has no wire of its own
proc stack {x y} {
  via1 $x $y
  via2 $x $y
  square m2 $x $y 0.2
}
proc stack4 {x y} {
  stack $x $y
  via3 $x $y
  square m3 $x $y 0.2
  square m4 $x $y 0.2
}
proc stack24 {x y} {
  via2 $x $y
  via3 $x $y
  foreach layer {m2 m3 m4} { square $layer $x $y 0.2 }
}

# metal5 to the capacitors' top metal
proc topvia {x y} {
  square via5 $x $y 0.31
  square m5 $x $y 0.31
  square m6 $x $y 0.82
}

# horizontal and vertical wires of width t
proc hw {layer x1 x2 y {t 0.3}} { r $layer [expr {min($x1,$x2)-$t/2}] [expr {$y-$t/2}] [expr {max($x1,$x2)+$t/2}] [expr {$y+$t/2}] }
proc vw {layer x y1 y2 {t 0.3}} { r $layer [expr {$x-$t/2}] [expr {min($y1,$y2)-$t/2}] [expr {$x+$t/2}] [expr {max($y1,$y2)+$t/2}] }

# A row of n fingers of w by l from (x0, y0), the lower left of its diffusion.
# gates holds a side for each finger: t (contact above), b (below), or either
# with l or r for a dummy tied to its left or right node.
# Returns the x of each diffusion node and of each gate.
proc row {kind x0 y0 w l gates} {
  set n [llength $gates]
  set p [expr {$l + 0.38}]
  set x1 [expr {$x0 + 0.68 + $n*$l + ($n-1)*0.38}]
  set y1 [expr {$y0 + $w}]
  r ${kind}diff $x0 $y0 $x1 $y1
  set nodes {}
  for {set i 0} {$i <= $n} {incr i} {
    set c [expr {$x0 + 0.15 + $i*$p}]
    r ${kind}dc [expr {$c-0.08}] [expr {$y0+0.07}] [expr {$c+0.08}] [expr {$y1-0.07}]
    r m1 [expr {$c-0.13}] [expr {$y0+0.07}] [expr {$c+0.13}] [expr {$y1-0.07}]
    lappend nodes $c
  }
  set xs {}
  set i 0
  foreach side $gates {
    set g [expr {$x0 + 0.34 + $i*$p + $l/2.0}]
    set h [expr {max($l/2.0, 0.15)}]
    r ${kind}mos [expr {$g-$l/2}] $y0 [expr {$g+$l/2}] $y1
    r poly [expr {$g-$l/2}] [expr {$y0-0.18}] [expr {$g+$l/2}] $y0
    r poly [expr {$g-$l/2}] $y1 [expr {$g+$l/2}] [expr {$y1+0.18}]
    if {[string index $side 0] eq "t"} {
      r poly [expr {$g-$h}] [expr {$y1+0.07}] [expr {$g+$h}] [expr {$y1+0.37}]
      r pc [expr {$g-0.08}] [expr {$y1+0.14}] [expr {$g+0.08}] [expr {$y1+0.30}]
      r m1 [expr {$g-0.13}] [expr {$y1+0.14}] [expr {$g+0.13}] [expr {$y1+0.30}]
      set pad [list [expr {$y1+0.14}] [expr {$y1+0.30}] [expr {$y1-0.07}]]
    } elseif {[string index $side 0] eq "b"} {
      r poly [expr {$g-$h}] [expr {$y0-0.37}] [expr {$g+$h}] [expr {$y0-0.07}]
      r pc [expr {$g-0.08}] [expr {$y0-0.30}] [expr {$g+0.08}] [expr {$y0-0.14}]
      r m1 [expr {$g-0.13}] [expr {$y0-0.30}] [expr {$g+0.13}] [expr {$y0-0.14}]
      set pad [list [expr {$y0-0.30}] [expr {$y0-0.14}] [expr {$y0+0.07}]]
    }
    # a dummy's gate tied to the node beside it (l or r), so all three terminals meet
    set tie [string index $side 1]
    if {$tie ne ""} {
      if {$tie eq "l"} { set c [lindex $nodes $i] } else { set c [lindex $nodes [expr {$i+1}]] }
      lassign $pad p1 p2 edge
      r m1 [expr {min($c,$g)-0.13}] $p1 [expr {max($c,$g)+0.13}] $p2
      r m1 [expr {$c-0.13}] [expr {min($p1,$edge)}] [expr {$c+0.13}] [expr {max($p2,$edge)}]
    }
    lappend xs $g
    incr i
  }
  return [list $nodes $xs]
}

# gate straps on metal1 joining the contacts of one side
proc strap {y0 w side x1 x2} {
  if {$side eq "t"} { set y [expr {$y0+$w+0.22}] } else { set y [expr {$y0-0.22}] }
  set mid [expr {($x1+$x2)/2.0}]
  set half [expr {max(($x2-$x1)/2.0 + 0.05, 0.3)}]
  hw m1 [expr {$mid-$half}] [expr {$mid+$half}] $y 0.16
  return $y
}

# a diffusion node taken down (or up) on metal1 to a rail at y
proc drop {x y0 y} { vw m1 $x $y0 $y 0.26 }

# ptap guard ring, 0.5 um wide, with its metal1
proc ring {x1 y1 x2 y2} {
  foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+0.5}] $x1 [expr {$y2-0.5}] $x2 $y2 \
                          $x1 $y1 [expr {$x1+0.5}] $y2 [expr {$x2-0.5}] $y1 $x2 $y2] {
    r psd $a $b $c $d
    r psc [expr {$a+0.1}] [expr {$b+0.1}] [expr {$c-0.1}] [expr {$d-0.1}]
    r m1 [expr {$a+0.05}] [expr {$b+0.05}] [expr {$c-0.05}] [expr {$d-0.05}]
  }
}

# a ptap strip under a metal1 rail
proc tap {x1 x2 y} {
  r psd $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
  r psc [expr {$x1+0.1}] [expr {$y-0.08}] [expr {$x2-0.1}] [expr {$y+0.08}]
}

# ports are labelled once the cell is flat
proc pin {name layer x y} { lappend ::pins [list $name $layer $x $y] }

# spread the units of each net evenly along a sequence
proc spread {counts} {
  set slots {}
  foreach {net count} $counts {
    for {set j 0} {$j < $count} {incr j} { lappend slots [list [expr {($j + 0.5) / $count}] $net] }
  }
  set order {}
  foreach slot [lsort -real -index 0 $slots] { lappend order [lindex $slot 1] }
  return $order
}

# TAIL DAC
# Unit devices of 1 um by 0.5 um in pairs that share a drain, sources on a vss
# rail below each row and drains taken up on metal2 to a channel of metal3
# tracks above it. Each leg is spread along its rows, against gradients along
# the array; no gradient is simulated.
set unit_l 0.5
set pitch [expr {$unit_l + 0.38}]
set base_y 0
set rows_itail [list]
set rows_ileg [list]

set order [spread {dac 90 itail 10}]
lappend rows_itail [lrange $order 0 49] [lrange $order 50 99]
# pairs a leg; the LSB is the lone finger that ends the last row
set order [spread {net9 128 net8 64 net7 32 net6 16 net5 8 net4 4 net3 2 net2 1 ileg 10}]
for {set k 0} {$k < [llength $order]} {incr k 45} { lappend rows_ileg [lrange $order $k [expr {$k+44}]] }

set tracks_itail {itail dac}
set tracks_ileg {ileg net1 net2 net3 net4 net5 net6 net7 net8 net9}
set right_nets {net9 net8 net7 net6 net5 net4 net3 net2 net1 dac}
set trunk_x0 [expr {50*2*$pitch + 1.5}]
foreach net $right_nets { set trunk($net) [expr {$trunk_x0 + 0.6*[lsearch $right_nets $net]}] }
set trunk(itail) -1.6
set trunk(ileg) -1.0
set trunk(vss) -2.4

set y $base_y
set rails {}
set count_ileg 0
foreach group {itail ileg} {
  foreach pairs [set rows_$group] {
    set tracks [set tracks_$group]
    set last [expr {$group eq "ileg" && [incr count_ileg] == [llength $rows_ileg]}]
    set gates {}
    foreach pair $pairs { lappend gates t t }
    if {$last} { lappend gates t }
    set y0 [expr {$y + 0.8}]
    lassign [row n 0 $y0 1.0 $unit_l $gates] nodes xs
    hw m1 $trunk(vss) [lindex $nodes end] [expr {$y+0.2}] 0.4
    tap 0 [lindex $nodes end] [expr {$y+0.2}]
    lappend rails [expr {$y+0.2}]
    set ys [strap $y0 1.0 t $trunk($group) [lindex $xs end]]
    via1 $trunk($group) $ys
    set i 0
    foreach net $tracks { set track($net) [expr {$y0 + 1.7 + 0.6*$i}]; incr i }
    foreach net $tracks {
      if {[info exists trunk($net)]} {
        set xend $trunk($net)
        if {$net in {itail ileg}} { set xstart $trunk($net) } else { set xstart 0 }
        hw m3 $xstart [expr {max($xend, [lindex $nodes end])}] $track($net)
        via2 $xend $track($net)
        lappend reach($net) $track($net)
      }
    }
    set drains $pairs
    if {$last} { lappend drains net1 }
    set k 0
    foreach net $drains {
      drop [lindex $nodes [expr {2*$k}]] [expr {$y0+0.1}] [expr {$y+0.2}]
      set xd [lindex $nodes [expr {2*$k+1}]]
      via1 $xd [expr {$y0+0.5}]
      vw m2 $xd [expr {$y0+0.5}] $track($net) 0.3
      via2 $xd $track($net)
      incr k
    }
    if {!$last} { drop [lindex $nodes end] [expr {$y0+0.1}] [expr {$y+0.2}] }
    set y [expr {$track([lindex $tracks end]) + 0.8}]
  }
}
set array_top $y
vw m2 $trunk(vss) [lindex $rails 0] [lindex $rails end]
foreach yr $rails { via1 $trunk(vss) $yr }
vw m2 $trunk(itail) [expr {[lindex $rails 0]+1}] [expr {[lindex $rails 1]+3}]
vw m2 $trunk(ileg) [expr {[lindex $rails 2]+1}] [expr {$array_top-1}]

# BIT SWITCHES
# A line of switches under the array. Sources and drains leave below the
# narrow diffusion on metal2 to a band of metal3 feeders, one a net, that run
# to the trunks on the right.
set widths {1 1 1 2 4 8 16 32 64}
set switch_y -3.0
set feeders {dac net1 net2 net3 net4 net5 net6 net7 net8 net9}
set i 0
foreach net $feeders { set feed($net) [expr {$switch_y - 1.0 - 0.6*$i}]; incr i }
set x 1.0
for {set bit 0} {$bit < 9} {incr bit} {
  set net net[expr {$bit+1}]
  set gates [lrepeat [lindex $widths $bit] t]
  lassign [row n $x $switch_y 0.3 0.13 $gates] nodes xs
  set ys [strap $switch_y 0.3 t [lindex $xs 0] [lindex $xs end]]
  pin g$bit m1 [lindex $xs 0] $ys
  set i 0
  foreach xn $nodes {
    if {$i % 2} { set to $net } else { set to dac }
    vw m1 $xn [expr {$switch_y+0.1}] [expr {$switch_y-0.45}] 0.26
    via1 $xn [expr {$switch_y-0.45}]
    vw m2 $xn [expr {$switch_y-0.45}] $feed($to) 0.26
    via2 $xn $feed($to)
    lappend span($to) $xn
    incr i
  }
  set x [expr {[lindex $nodes end] + 1.5}]
}
foreach net $feeders {
  hw m3 [lindex $span($net) 0] $trunk($net) $feed($net)
  via2 $trunk($net) $feed($net)
  lappend reach($net) $feed($net)
}
foreach net $right_nets {
  set ys [lsort -real $reach($net)]
  vw m2 $trunk($net) [lindex $ys 0] [lindex $ys end]
}

# STEERING SWITCHES
# qsb's dump leg below, qs's steering leg above it, both on the dac trunk.
set steer_x [expr {$trunk(dac) + 2.0}]
set tail_spine [expr {$steer_x - 0.9}]
set y0 1.5
lassign [row n $steer_x $y0 4.0 0.13 [lrepeat 12 t]] nodes xs
pin qsb m1 [lindex $xs 0] [strap $y0 4.0 t [lindex $xs 0] [lindex $xs end]]
set i 0
foreach x $nodes {
  if {$i % 2} { via1 $x [expr {$y0+3.0}] } else { via1 $x [expr {$y0+1.0}] }
  incr i
}
hw m2 [expr {$trunk(dac)+0.15}] [lindex $nodes end] [expr {$y0+1.0}] 0.6
hw m2 [lindex $nodes 1] [lindex $nodes end-1] [expr {$y0+3.0}] 0.6
set vdd_steer [list [lindex $nodes 1] [expr {$y0+3.0}]]
lappend reach(dac) [expr {$y0+1.0}]

set y0 7.0
lassign [row n $steer_x $y0 5.0 0.13 [lrepeat 20 t]] nodes xs
pin qs m1 [lindex $xs 0] [strap $y0 5.0 t [lindex $xs 0] [lindex $xs end]]
set i 0
foreach x $nodes {
  if {$i % 2} { via1 $x [expr {$y0+4.0}] } else { via1 $x [expr {$y0+1.0}] }
  incr i
}
hw m2 [expr {$trunk(dac)+0.15}] [lindex $nodes end] [expr {$y0+1.0}] 0.6
hw m2 $tail_spine [lindex $nodes end-1] [expr {$y0+4.0}] 0.6
via2 $tail_spine [expr {$y0+4.0}]
set tail_low [expr {$y0+4.0}]
lappend reach(dac) [expr {$y0+1.0}]
vw m2 $trunk(dac) [lindex [lsort -real $reach(dac)] 0] [lindex [lsort -real $reach(dac)] end]

# PAIR
# Two rows of fingers in pairs that share a drain, AABB above BBAA, so the
# halves share one centroid. An end dummy on each side, one on each gate.
set pair_rows {{A A B B A A B B A A B B} {B B A A B B A A B B A A}}
set y0 14.5
foreach pattern $pair_rows {
  set gates tl
  set nets {tail tail}
  foreach half $pattern {
    if {$half eq "A"} { lappend gates t } else { lappend gates b }
  }
  foreach {first second} $pattern {
    if {$first eq "A"} { lappend nets tp tail } else { lappend nets tn tail }
  }
  lappend gates tr
  lappend nets tail
  lassign [row n $steer_x $y0 2.0 0.13 $gates] nodes xs
  set x1 [expr {[lindex $nodes end] + 0.9}]
  set tp_spine $x1
  set tn_spine [expr {$x1 + 0.6}]
  foreach net $nets x $nodes {
    switch $net { tp { set y [expr {$y0+0.4}] } tn { set y [expr {$y0+1.0}] } tail { set y [expr {$y0+1.6}] } }
    via1 $x $y
  }
  hw m2 $tail_spine [lindex $nodes end] [expr {$y0+1.6}]
  via2 $tail_spine [expr {$y0+1.6}]
  hw m2 [lindex $nodes 1] $tp_spine [expr {$y0+0.4}]
  via2 $tp_spine [expr {$y0+0.4}]
  hw m2 [lindex $nodes 1] $tn_spine [expr {$y0+1.0}]
  via2 $tn_spine [expr {$y0+1.0}]
  # the top strap stops short of the right dummy and leaves on metal2
  set last [lindex $xs [expr {[lsearch -all $gates t] eq "" ? 0 : [lindex [lsearch -all $gates t] end]}]]
  set yt [strap $y0 2.0 t [lindex $xs 1] $last]
  set yr [expr {$y0 + 2.55}]
  r m1 [expr {$last-0.15}] [expr {$yt-0.08}] [expr {$last+0.15}] $yr
  via1 $last $yr
  hw m2 $last $tn_spine $yr
  via2 $tn_spine $yr
  set yb [strap $y0 2.0 b [lindex $xs 1] $tp_spine]
  stack $tp_spine $yb
  lappend pair_ys $yb $yr
  set y0 [expr {$y0 + 3.6}]
}
vw m3 $tail_spine $tail_low [expr {$y0 - 3.6 + 1.6}]
vw m3 $tp_spine [lindex $pair_ys 0] [expr {$y0 - 3.6 + 0.4}]
vw m3 $tn_spine [expr {$y0 - 7.2 + 1.0}] [lindex $pair_ys end]
set pair_top [lindex $pair_ys end]

# DETECTOR
# The sinks of the detector and replica share a row, ABBAABBA, with the idet
# diode and its mirror; above it a channel of metal3 tracks, and above that the
# detector and replica pairs in one row, A C B D D B C A, so each pair has the
# row's centroid. M80 ends the row on the replica's gate strap.
set X0 $steer_x
set Y0 23.0
set y0 [expr {$Y0 + 1.0}]
lassign [row n $X0 $y0 1.0 1.0 {bl t t t t t t t t br}] nodes_a gates_a
set X1 [expr {[lindex $nodes_a end] + 1.15}]
lassign [row n $X1 $y0 1.0 1.0 {t t t}] nodes_b gates_b
set nodes [concat $nodes_a $nodes_b]
set nets {ds ds vss er vss ds vss er vss ds ds net11 vss idet vss}
set x_end [expr {[lindex $nodes end] + 0.6}]
set ys [strap $y0 1.0 t [lindex $gates_a 1] $x_end]
stack $x_end $ys
hw m1 [expr {$X0 - 1.5}] $x_end [expr {$Y0+0.2}] 0.4
tap $X0 $x_end [expr {$Y0+0.2}]
set i 0
foreach net {idet net11 er ds} { set ch($net) [expr {$y0 + 1.7 + 0.6*$i}]; incr i }
foreach net $nets x $nodes {
  if {$net eq "vss"} {
    drop $x [expr {$y0+0.1}] [expr {$Y0+0.2}]
  } else {
    via1 $x [expr {$y0+0.5}]
    vw m2 $x [expr {$y0+0.5}] $ch($net)
    via2 $x $ch($net)
  }
}
vw m3 $x_end $ys $ch(idet)

set yd [expr {$ch(ds) + 1.2}]
set gates {tl t t b b b b t t tr}
set nets {vdd vdd ds vdd er vdd er vdd ds vdd vdd}
lassign [row n $X0 $yd 4.0 0.35 $gates] nodes xs
foreach net $nets x $nodes {
  switch $net { vdd { via1 $x [expr {$yd+0.6}] } ds { via1 $x [expr {$yd+2.0}] } er { via1 $x [expr {$yd+3.4}] } }
}
set x_er [expr {[lindex $nodes 0] - 0.8}]
set x_ds [expr {[lindex $nodes end] + 0.8}]
hw m2 [lindex $nodes 0] [lindex $nodes end] [expr {$yd+0.6}] 0.4
hw m2 [lindex $nodes 2] $x_ds [expr {$yd+2.0}] 0.4
hw m2 $x_er [lindex $nodes 6] [expr {$yd+3.4}] 0.4
via2 $x_ds [expr {$yd+2.0}]
vw m3 $x_ds [expr {$yd+2.0}] $ch(ds)
via2 $x_er [expr {$yd+3.4}]
vw m3 $x_er [expr {$yd+3.4}] $ch(er)
hw m3 [lindex $nodes_a 0] [expr {max($x_ds, [lindex $nodes_a 10])}] $ch(ds)
hw m3 $x_er [lindex $nodes_a 7] $ch(er)
hw m3 [lindex $nodes_b 0] [expr {$x_end + 2.0}] $ch(net11)
hw m3 [lindex $nodes_b 2] [expr {$x_end + 1.0}] $ch(idet)
pin idet m3 [expr {$x_end + 0.8}] $ch(idet)
pin env_ref m3 $x_er [expr {$ch(er) + 1.0}]
set det_vdd [list [lindex $nodes 0] [expr {$yd+0.6}]]

set y1 [expr {$yd + 4.0}]
set xa1 [lindex $xs 1]; set xa2 [lindex $xs 8]
set xc1 [lindex $xs 2]; set xc2 [lindex $xs 7]
foreach x [list $xa1 $xa2] {
  vw m1 $x [expr {$y1+0.22}] [expr {$y1+0.6}] 0.26
  stack $x [expr {$y1+0.6}]
  vw m3 $x [expr {$y1+0.6}] [expr {$y1+1.6}]
}
hw m3 $xa1 $xa2 [expr {$y1+1.6}]
foreach x [list $xc1 $xc2] { vw m1 $x [expr {$y1+0.22}] [expr {$y1+1.2}] 0.26 }
hw m1 $xc1 $xc2 [expr {$y1+1.2}] 0.2
via1 $xc2 [expr {$y1+1.2}]
hw m2 $xc2 [expr {$xa2+1.0}] [expr {$y1+1.2}]
vw m3 $xa2 [expr {$y1+1.6}] [expr {$y1+2.2}]
set gp_at [list $xa2 [expr {$y1+2.2}]]
set gn_at [list [expr {$xa2+1.0}] [expr {$y1+1.2}]]

set X2 [expr {[lindex $nodes end] + 2.15}]
lassign [row n $X2 $yd 4.0 0.35 {b b}] nodes80 xs80
set yb [strap $yd 4.0 b [lindex $xs 3] [lindex $xs80 end]]
set x [lindex $nodes80 1]
set xv [expr {[lindex $nodes80 end] + 0.6}]
via1 $x [expr {$yd+1.0}]
vw m2 $x [expr {$yd+1.0}] [expr {$yd-0.5}]
hw m2 $x $xv [expr {$yd-0.5}]
hw m1 [lindex $xs80 end] $xv $yb 0.16
via1 $xv $yb
foreach x [list [lindex $nodes80 0] [lindex $nodes80 2]] {
  via1 $x [expr {$yd+3.4}]
  vw m2 $x [expr {$yd+3.4}] [expr {$y1+0.6}]
}
hw m2 [lindex $nodes80 0] [lindex $nodes80 2] [expr {$y1+0.6}]
set net12_at [list [lindex $nodes80 2] [expr {$y1+0.6}]]
set net10_y [expr {$yd-0.5}]

# PMOS
# M79 and M78 share their vdd source, with the n-well tap beyond M78's drain.
set xp 110.5
set yp [expr {$yd + 0.5}]
lassign [row p $xp $yp 2.0 1.0 {t t}] nodes xs
set ys [strap $yp 2.0 t [lindex $xs 0] 114.5]
set xn10 [lindex $nodes 0]
via1 $xn10 [expr {$yp+1.0}]
vw m2 $xn10 [expr {$yp+1.0}] $net10_y
hw m2 [lindex $nodes80 1] $xn10 $net10_y
set xv [lindex $nodes 1]
stack4 $xv [expr {$yp+1.0}]
set x11 [lindex $nodes 2]
via1 $x11 [expr {$yp+1.0}]
vw m2 $x11 [expr {$yp+1.0}] [expr {$yp+2.7}]
hw m2 $x11 114.5 [expr {$yp+2.7}]
stack 114.5 $ys
r m2 114.3 $ys 114.7 [expr {$yp+2.85}]
vw m3 114.5 $ys $ch(net11)
r nsd 115.0 $yp 115.5 [expr {$yp+2.0}]
r nsc 115.1 [expr {$yp+0.1}] 115.4 [expr {$yp+1.9}]
r m1 115.05 [expr {$yp+0.05}] 115.45 [expr {$yp+1.95}]
stack4 115.25 [expr {$yp+1.0}]
r nwell [expr {$xp-0.31}] [expr {$yp-0.31}] 115.81 [expr {$yp+2.31}]
set vdd_y [expr {$yp+1.0}]

# HOLD SWITCH AND ITS DRIVE
# M72 (in its own well), M69, M70 (the half-size dummy, gate below) and M71,
# their tops aligned so one strap carries track.
set top 37.2
lassign [row p 96.9 [expr {$top-0.6}] 0.6 0.13 {t}] n72 g72
lassign [row n 98.6 [expr {$top-1.0}] 1.0 0.13 {t}] n69 g69
lassign [row n 100.0 [expr {$top-0.5}] 0.5 0.13 {b}] n70 g70
lassign [row n 101.4 [expr {$top-0.3}] 0.3 0.13 {t}] n71 g71
set ys [strap [expr {$top-1.0}] 1.0 t [lindex $g72 0] [lindex $g71 0]]
pin track m1 [lindex $g69 0] $ys
r nsd 95.6 [expr {$top-0.6}] 96.1 $top
r nsc 95.7 [expr {$top-0.5}] 96.0 [expr {$top-0.1}]
r m1 95.65 [expr {$top-0.55}] 96.05 [expr {$top-0.05}]
hw m1 95.85 [lindex $n72 0] [expr {$top-0.3}] 0.26
r nwell 95.29 [expr {$top-0.91}] [expr {[lindex $n72 end]+0.46}] [expr {$top+0.31}]
set m72_vdd [list 95.85 [expr {$top-0.3}]]
# ds below on metal2, env above
set x [lindex $n69 0]
via1 $x [expr {$top-0.5}]
vw m2 $x [expr {$top-0.5}] 35.8
hw m2 $x $x_ds 35.8
via2 $x_ds 35.8
vw m3 $x_ds 35.8 [expr {$yd+2.0}]
foreach x [list [lindex $n69 1] [lindex $n70 0] [lindex $n70 1]] {
  via1 $x [expr {$top-0.25}]
  vw m2 $x [expr {$top-0.25}] 37.9
}
hw m2 [lindex $n69 1] [lindex $n70 1] 37.9
pin env m2 [lindex $n70 0] 37.9
# net13: M70's gate, the drains of M71 and M72
set x [lindex $g70 0]
vw m1 $x [expr {$top-0.85}] 35.2 0.26
stack $x 35.2
vw m3 $x 35.2 38.6
set x [lindex $n71 0]
vw m1 $x [expr {$top-0.2}] 36.4 0.26
stack $x 36.4
vw m3 $x 36.4 38.6
stack [lindex $n72 1] [expr {$top-0.3}]
vw m3 [lindex $n72 1] [expr {$top-0.3}] 38.6
hw m3 [lindex $n72 1] [lindex $n71 0] 38.6
# M71's source on its own tap
set x [lindex $n71 1]
vw m1 $x [expr {$top-0.2}] 36.3 0.26
r psd 102.5 36.1 103.0 37.2
r psc 102.6 36.2 102.9 37.1
r m1 102.55 36.15 102.95 37.15
hw m1 $x 102.75 36.3 0.26
# its tap joins the reference capacitor's bottom plate on metal4
stack4 102.75 36.6
hw m4 102.75 131.5 36.6
via4 131.5 36.6

# TANK CAPACITORS AND BIAS RESISTORS
# Between blocks, metal4 runs across and metal5 runs down. The coupling
# capacitors sit beside the pair, the bias resistors beside them.
proc cap {name x y size} {
  box $x $y $x $y
  magic::gencell sg13g2::cap_cmim $name w $size l $size
}

proc res {name x y length} {
  box $x $y $x $y
  magic::gencell sg13g2::rhigh $name w 0.5 l $length bar 0 guard 0
}

set capx [expr {$tn_spine + 3.2}]
cap c1 $capx 12.0 8.2
cap c2 $capx 1.5 8.2
set xl [expr {$capx - 1.8}]
vw m3 $tn_spine 6.2 16.0
foreach spine [list $tp_spine $tn_spine] y {16.7 6.2} {
  via3 $spine $y
  hw m4 $spine $xl $y
  via4 $xl $y
  topvia $xl $y
  r m6 $xl [expr {$y-0.82}] [expr {$capx+1.3}] [expr {$y+0.82}]
}
pin tp m3 $tp_spine 15.6
pin tn m3 $tn_spine 10.0

set x_gp 120.5
set x_gn 124.5
r m5 [expr {$capx+9.3}] 16.3 [expr {$x_gp+0.15}] 17.1
vw m5 $x_gp -1.78 [lindex $gp_at 1]
via3 {*}$gp_at
hw m4 [lindex $gp_at 0] $x_gp [lindex $gp_at 1]
via4 $x_gp [lindex $gp_at 1]
r m5 [expr {$capx+4.2}] -0.6 [expr {$capx+5.2}] 1.6
via4 [expr {$capx+4.7}] -0.2
hw m4 [expr {$capx+4.7}] $x_gn -0.2
via4 $x_gn -0.2
vw m5 $x_gn -0.2 [lindex $gn_at 1]
stack24 {*}$gn_at
hw m4 [lindex $gn_at 0] $x_gn [lindex $gn_at 1]
via4 $x_gn [lindex $gn_at 1]

res r2 121.5 -2.0 40
res r3 123.5 -2.0 40
res r4 125.0 -2.0 22
stack24 121.75 -1.78
hw m4 121.75 $x_gp -1.78
via4 $x_gp -1.78
stack24 123.75 -1.78
vw m4 123.75 -1.78 -0.2
stack24 121.75 38.64
stack24 123.75 38.64
set x_10 109.9
hw m4 $x_10 123.75 38.64
via4 $x_10 38.64
vw m5 $x_10 $net10_y 38.64
stack24 $x_10 $net10_y
via4 $x_10 $net10_y

# net12 to R4, whose far end is on the ring
set x_12 125.25
stack24 {*}$net12_at
hw m4 [lindex $net12_at 0] $x_12 [lindex $net12_at 1]
via4 $x_12 [lindex $net12_at 1]
vw m5 $x_12 20.64 [lindex $net12_at 1]
stack24 $x_12 20.64
via4 $x_12 20.64

# HOLD AND REFERENCE CAPACITORS
cap c4 127.5 -2.0 25
cap c3 127.5 26.0 8.2
via3 $x_er [expr {$yd+3.4}]
hw m4 $x_er 126.0 [expr {$yd+3.4}]
via4 126.0 [expr {$yd+3.4}]
vw m5 126.0 20.0 [expr {$yd+3.4}]
topvia 126.0 20.0
r m6 126.0 19.18 128.8 20.82
stack24 99.4 37.9
hw m4 99.4 126.0 37.9
via4 126.0 37.9
topvia 126.0 37.9
r m6 125.18 33.0 126.82 38.72
r m6 125.18 33.0 128.8 34.64
r m5 131.0 23.9 132.0 26.3
r m5 131.0 35.3 132.0 36.9

# VDD
set x_vdd 95.5
stack24 {*}$vdd_steer
hw m4 $x_vdd [lindex $vdd_steer 0] [lindex $vdd_steer 1]
stack24 {*}$det_vdd
hw m4 $x_vdd [lindex $det_vdd 0] [lindex $det_vdd 1]
hw m4 $x_vdd 115.25 $vdd_y
stack4 {*}$m72_vdd
hw m4 $x_vdd [lindex $m72_vdd 0] [lindex $m72_vdd 1]
foreach y [list [lindex $vdd_steer 1] [lindex $det_vdd 1] $vdd_y [lindex $m72_vdd 1]] { via4 $x_vdd $y }
vw m5 $x_vdd [lindex $vdd_steer 1] [lindex $m72_vdd 1]
pin vdd m5 $x_vdd 20.0

# GUARD RING AND TIES
set ring_x1 -4.5
set ring_y1 -11.0
set ring_x2 155.0
set ring_y2 [expr {$array_top + 2.0}]
ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
r psd 95.6 [expr {$ring_y1+0.5}] 96.1 23.4
r psc 95.7 [expr {$ring_y1+0.6}] 96.0 23.3
r m1 95.65 [expr {$ring_y1+0.05}] 96.05 23.35
vw m2 $trunk(vss) [expr {$ring_y1+0.25}] [lindex $rails 0]
via1 $trunk(vss) [expr {$ring_y1+0.25}]
vw m1 $x_12 -1.78 [expr {$ring_y1+0.25}] 0.3
r m2 [expr {$x_12-0.2}] -1.98 [expr {$x_12+0.2}] -1.58
r m5 140.0 [expr {$ring_y1+0.1}] 141.0 -1.9
via4 140.5 [expr {$ring_y1+0.25}]
stack4 140.5 [expr {$ring_y1+0.25}]
pin vss m1 0.0 [expr {$ring_y1+0.25}]
pin itail m2 $trunk(itail) 2.0
pin ileg m2 $trunk(ileg) 9.0

# OUTPUT
# Magic writes rhigh without its nSD and EXTBlock layers, so they are added
# over each resistor's pSD.
# The capacitor and resistor cells are flattened, labels aside, so the GDS is
# one cell; Magic finds the resistors' wells only when it reads a flat cell.
flatten -nolabels sro_flat
load sro_flat
cellname delete sro_core
cellname rename sro_flat sro_core
foreach p $pins {
  lassign $p name layer x y
  box [format %.3f [expr {$x-0.05}]] [format %.3f [expr {$y-0.05}]] [format %.3f [expr {$x+0.05}]] [format %.3f [expr {$y+0.05}]]
  label $name c $layer
  port make
}
select top cell
gds write $out
set fix {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
block = db.Region(top.begin_shapes_rec(layout.layer(28, 0)))
marks = psd.interacting(block)
for layer in ((7, 0), (111, 0)):
    top.shapes(layout.layer(*layer)).insert(marks)
layout.write(sys.argv[1])
}
exec $env(PYTHON_EXE) -c $fix $out

quit -noprompt
