set unit 0.01

proc place {generator name x y args} {
  box values ${x}um ${y}um ${x}um ${y}um
  magic::gencell sg13g2::$generator $name {*}$args
}

# gates contacted on top only, joined in metal1, no via on the gate, so that metal2 bars can pass over it
proc mos_device {model name x y width length fingers args} {
  place $model $name $x $y w $width l $length nf $fingers topc 1 botc 1 conn_gates 1 viagate 0 guard 1 {*}$args
}

proc unit_of {text} {
  if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
    return [expr {0.01 * $numerator / $denominator}]
  }
  return 0.01
}

# every label of every placed device, in the parent's um, as term(inst.label) = {x y layer}; repeated labels
# (fingers) are kept in order as term(inst.label.N)
proc terminals {top} {
  global term
  array unset term
  writeall force
  set handle [open $top.mag]
  set text [read $handle]
  close $handle
  set outer [unit_of $text]
  foreach {all def inst a b c d e f} [regexp -all -inline {use (\S+)\s+(\S+)\n(?:timestamp \d+\n)?transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text] {
    set handle [open $def.mag]
    set body [read $handle]
    close $handle
    set inner [unit_of $body]
    set count [dict create]
    foreach {line layer x1 y1 x2 y2 name} [regexp -all -inline {rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $body] {
      set x [expr {($x1 + $x2) / 2.0 * $inner}]
      set y [expr {($y1 + $y2) / 2.0 * $inner}]
      set spot [list [expr {$a * $x + $b * $y + $c * $outer}] [expr {$d * $x + $e * $y + $f * $outer}] $layer]
      dict incr count $name
      set term($inst.$name.[dict get $count $name]) $spot
      if {[dict get $count $name] == 1} { set term($inst.$name) $spot }
      if {[regexp {^([DS])(\d+)$} $name -> side index]} {
        lappend term($inst.sd) [list $index {*}$spot]
      }
    }
  }
}

proc at {key} { global term; return [lrange $term($key) 0 1] }

proc rect {layer x1 y1 x2 y2} {
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# source and drain contacts of a multi-finger device joined by metal2 bars above (drains) and below (sources);
# the diffusion contacts alternate D S D S ..., and the last one, unlabelled, follows the pitch
proc bars {inst fingers above below width} {
  global term
  set contacts [lsort -integer -index 0 $term($inst.sd)]
  set first [lindex $contacts 0]
  set pitch [expr {[lindex [lindex $contacts 1] 1] - [lindex $first 1]}]
  set y [lindex $first 2]
  set half [expr {$width / 2.0}]
  set tops {}
  set bottoms {}
  for {set index 0} {$index <= $fingers} {incr index} {
    set x [expr {[lindex $first 1] + $index * $pitch}]
    if {$index % 2 == 0} { lappend tops $x } else { lappend bottoms $x }
  }
  foreach {list edge name} [list $tops $above drain $bottoms $below source] {
    set level [expr {$y + $edge}]
    foreach x $list {
      rect metal2 [expr {$x - 0.15}] [expr {min($y, $level)}] [expr {$x + 0.15}] [expr {max($y, $level)}]
    }
    rect metal2 [expr {[lindex $list 0] - 0.15}] [expr {$level - $half}] [expr {[lindex $list end] + 0.15}] [expr {$level + $half}]
    set term($inst.$name) [list [lindex $list 0] $level metal2]
  }
}

proc pin {name layer x y} {
  box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
  label $name c $layer
  select area label
  port make
  select clear
}
