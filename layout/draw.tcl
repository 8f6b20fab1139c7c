# The drawing procedures that the sense path's cell scripts share (sourced by mlsa1.tcl, dummy_sense.tcl
# through it, and mlsa2.tcl): paint a box, contacts, poly contacts, via stacks, a diffusion strip of
# gates and contacted nodes, rail ties, well taps, port labels. Every shape is drawn ox to the right of
# the coordinates given (the dummy's lead in dummy_sense; 0 elsewhere).
if {![info exists ox]} {set ox 0.0}
proc p {layer x1 y1 x2 y2} {
  global ox
  box [format %.3fum [expr {$x1 + $ox}]] [format %.3fum $y1] [format %.3fum [expr {$x2 + $ox}]] [format %.3fum $y2]
  paint $layer
}
# a contact of 0.17 (mcon, pc) with its lower left corner at x y
proc c17 {layer x y} {p $layer $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]}
# poly contact at x y (lower left), with its poly and li (li beyond it up and down, or "h": sideways)
proc pcon {x y {li v}} {
  c17 pc $x $y
  p poly [expr {$x - 0.05}] [expr {$y - 0.08}] [expr {$x + 0.22}] [expr {$y + 0.25}]
  if {$li eq "h"} {
    p li [expr {$x - 0.08}] $y [expr {$x + 0.25}] [expr {$y + 0.17}]
  } else {
    p li $x [expr {$y - 0.08}] [expr {$x + 0.17}] [expr {$y + 0.25}]
  }
}
# li to metal1 to metal2, centred on x y; the pads are 0.32 square
proc stack {x y {top m2}} {
  c17 mcon [expr {$x - 0.085}] [expr {$y - 0.085}]
  p m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  if {$top eq "m1"} return
  p via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  p m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# a diffusion strip from x0 between y1 and y2. Items: {c NAME ?TOP?} a contacted node (0.27 at an end,
# 0.28 between gates; its contact up to TOP if given, else to the strip's top), {w NAME W} a wider one,
# {g L NAME} a gate, {n W} a node without contact. P(NAME) is the contact's (or gate's) left edge.
# Returns the strip's right end.
proc strip {diff cont x0 y1 y2 items} {
  global P
  set x $x0
  set n [llength $items]
  for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $items $i] kind a b
    switch $kind {
      c {
        set w [expr {$i == 0 || $i == $n - 1 ? 0.27 : 0.28}]
        set cx [expr {$i == 0 ? $x + 0.045 : $x + 0.055}]
        set t [expr {$b eq "" ? $y2 - 0.06 : $b}]
        p $cont $cx [expr {$y1 + 0.06}] [expr {$cx + 0.17}] $t
        p li $cx [expr {$y1 - 0.02}] [expr {$cx + 0.17}] [expr {$t + 0.08}]
        set P($a) $cx
      }
      g {
        set w $a
        p poly $x [expr {$y1 - 0.13}] [expr {$x + $w}] [expr {$y2 + 0.13}]
        set P($b) $x
      }
      n {set w $a}
      w {
        set w $b
        set cx [expr {$x + ($w - 0.17) / 2.0}]
        p $cont $cx [expr {$y1 + 0.06}] [expr {$cx + 0.17}] [expr {$y2 - 0.06}]
        p li $cx [expr {$y1 - 0.02}] [expr {$cx + 0.17}] [expr {$y2 + 0.02}]
        set P($a) $cx
      }
    }
    set x [expr {$x + $w}]
  }
  p $diff $x0 $y1 $x $y2
  return $x
}
# a node's li taken to a rail, with its mcon under the rail
proc tovdd {x} {p li $x 3.0 [expr {$x + 0.17}] 3.36; c17 mcon $x 3.17}
proc tovss {x} {p li $x 0.04 [expr {$x + 0.17}] 0.4; c17 mcon $x 0.06}
# well taps: an ntap under VDD and a ptap over VSS at x
proc taps {x} {
  p nsd $x 2.62 [expr {$x + 0.25}] 3.04
  p nsc [expr {$x + 0.04}] 2.745 [expr {$x + 0.21}] 2.915
  p li [expr {$x + 0.04}] 2.665 [expr {$x + 0.21}] 3.36
  c17 mcon [expr {$x + 0.04}] 3.17
  p psd $x 0.36 [expr {$x + 0.25}] 0.78
  p psc [expr {$x + 0.04}] 0.485 [expr {$x + 0.21}] 0.655
  p li [expr {$x + 0.04}] 0.04 [expr {$x + 0.21}] 0.735
  c17 mcon [expr {$x + 0.04}] 0.06
}
# a port's label on metal; class input, output or bidirectional; use signal, power or ground
proc label_pin {name layer x1 y1 x2 y2 n {class input} {use signal}} {
  global ox
  box [format %.3fum [expr {$x1 + $ox}]] [format %.3fum $y1] [format %.3fum [expr {$x2 + $ox}]] [format %.3fum $y2]
  label $name c $layer
  port make $n
  port class $class
  port use $use
}
# Full-rule DRC of the finished cell (the count is printed, the Makefile reads it), then the cell is saved
# and written as GDS into build/layout; width is the cell's width in um.
proc finish {cell width} {
  select top cell
  drc on
  drc style drc(full)
  drc check
  drc catchup
  set count [drc list count total]
  puts "$cell: [format %.3f $width] x 3.400 um, DRC errors (full rules): $count"
  foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    foreach b $boxes {puts "    [lmap v $b {expr {$v / 200.0}}]"}
  }
  file mkdir build/layout
  cd build/layout
  save $cell
  gds write $cell.gds
  cd ../..
  quit -noprompt
}
