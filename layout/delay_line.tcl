# GEOMETRY HELPERS
proc snap {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
  set left [snap [expr {min($x1, $x2)}]]
  set right [snap [expr {max($x1, $x2)}]]
  set bottom [snap [expr {min($y1, $y2)}]]
  set top [snap [expr {max($y1, $y2)}]]
  box values ${left}um ${bottom}um ${right}um ${top}um
  paint $layer
}

proc square {layer x y size} {
  set half [expr {$size / 2.0}]
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal pads and cuts from metal$from up to metal$to
proc stack {x y from to {narrow 0}} {
  for {set level $from} {$level < $to} {incr level} {
    if {$narrow} {
      rect metal$level [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
      rect metal[expr {$level + 1}] [expr {$x - 0.15}] [expr {$y - 0.4}] [expr {$x + 0.15}] [expr {$y + 0.4}]
      rect via$level [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    } elseif {$level == 5} {
      square metal5 $x $y 1.1
      square metal6 $x $y 1.8
      square via5 $x $y 0.9
    } else {
      square metal$level $x $y 0.44
      square metal[expr {$level + 1}] $x $y 0.44
      square via$level $x $y 0.3
    }
  }
}

proc pin {name layer x y} {
  box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
  label $name c $layer
  select area label
  port make
  select clear
}

# PLACEMENT
# A device is generated at the origin and then moved, so that its full extent (wells included) starts at left and its
# wiring footprint starts at bottom.
proc place {name left bottom lift generator args} {
  lassign [generate $name $generator $args] x1 y1
  shift $name [expr {$left - $x1}] [expr {$bottom + $lift - $y1}]
  return [lindex $::extent($name) 2]
}

proc shift_pieces {names dx} {
  set dx [snap $dx]
  if {$dx <= 0} return
  foreach name $names {
    select cell $name
    shift $name $dx 0
  }
}

proc place_top {name left top generator args} {
  lassign [generate $name $generator $args] x1 y1 x2 y2
  shift $name [expr {$left - $x1}] [expr {$top - $y2}]
}

proc generate {name generator parameters} {
  box values 0 0 0 0
  magic::gencell sg13g2::$generator $name {*}$parameters
  select cell $name
  return [select bbox]
}

proc shift {name dx dy} {
  global extent
  if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
  if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
  select cell $name
  set extent($name) [select bbox]
  select clear
}

proc unit_of {text} {
  if {[regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
    return [expr {0.01 * $numerator / $denominator}]
  }
  return 0.01
}

# labels of every placed device in the parent's um, and the x of each guard ring's right side
proc terminals {top} {
  global term ring
  array unset term
  array unset ring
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
    foreach {line layer x1 y1 x2 y2 name} [regexp -all -inline {rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $body] {
      set x [expr {($x1 + $x2) / 2.0 * $inner}]
      set y [expr {($y1 + $y2) / 2.0 * $inner}]
      set spot [list [expr {$a * $x + $b * $y + $c * $outer}] [expr {$d * $x + $e * $y + $f * $outer}]]
      lappend term($inst.$name) $spot
      if {[regexp {^[DS]\d*$} $name]} { lappend term($inst.contacts) $spot }
    }
    if {[regexp {<< (?:psubdiffcont|nsubdiffcont) >>\n((?:rect[^\n]*\n)+)} $body -> rects]} {
      set side -1e9
      foreach {line x1 y1 x2 y2} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $rects] {
        set side [expr {max($side, ($x1 + $x2) / 2.0 * $inner)}]
      }
      set ring($inst) [expr {$a * $side + $c * $outer}]
    }
  }
}

# WIRING CHANNEL
# Every net has its own metal3 track in the channel. Device terminals come down to it on metal4, capacitor plates
# come up on metal5 or metal6, and every metal4 piece is recorded so that no two of them touch.
set verticals {}

proc track {net} {
  global tracks
  return [lindex $tracks($net) 0]
}

proc reach {net x} {
  global reach
  lappend reach($net) $x
}

proc clear {x low high {net ""}} {
  global verticals
  foreach piece $verticals {
    lassign $piece px plow phigh owner
    if {$owner eq $net && $net ne "" && abs($px - $x) < 0.01} continue
    if {abs($px - $x) < 0.62 && $plow < $high + 0.5 && $low < $phigh + 0.5} { return 0 }
  }
  return 1
}

proc claim {x low high {net ""}} {
  global verticals
  if {![clear $x $low $high $net]} { error "metal4 at x $x from $low to $high touches another piece" }
  lappend verticals [list $x [expr {min($low, $high)}] [expr {max($low, $high)}] $net]
}

proc drop {net x y layer {narrow 0}} {
  set level [track $net]
  rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
  stack $x $y $layer 4 $narrow
  stack $x $level 3 4
  if {[catch {claim $x [expr {min($y, $level)}] [expr {max($y, $level)}] $net} message]} { error "$net: $message" }
  reach $net $x
}

# the first candidate x where the net's track is free
proc free {net level candidates what} {
  foreach candidate $candidates {
    if {[clear $candidate $level $level $net]} { return $candidate }
  }
  error "no free place for the $what of $net"
}

# A capacitor plate joins its track at the first of its candidate x that is free, with a jog at height bend.
proc rise {net start candidates y bend plate} {
  set level [track $net]
  set x [free $net $level $candidates "$plate plate"]
  set half [expr {$plate eq "top" ? 0.9 : 0.3}]
  set layer [expr {$plate eq "top" ? "metal6" : "metal5"}]
  rect $layer [expr {$start - $half}] $y [expr {$start + $half}] [expr {$bend + $half}]
  rect $layer [expr {min($start, $x) - $half}] [expr {$bend - $half}] [expr {max($start, $x) + $half}] [expr {$bend + $half}]
  rect $layer [expr {$x - $half}] [expr {$bend - $half}] [expr {$x + $half}] $level
  stack $x $level 3 [expr {$plate eq "top" ? 6 : 5}]
  claim $x $level $level $net
  reach $net $x
  return $x
}

# ports in east leave at the right edge, the other ports at the left one
proc draw_tracks {ports east edge} {
  global tracks reach
  foreach net [array names tracks] {
    if {![info exists reach($net)]} continue
    lassign $tracks($net) level width
    set xs $reach($net)
    set end ""
    if {$net in $east} {
      set end $edge
    } elseif {$net in $ports} {
      set end 0
    }
    if {$end ne ""} { lappend xs $end }
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    rect metal3 $low [expr {$level - $width / 2.0}] $high [expr {$level + $width / 2.0}]
    if {$end ne ""} { pin $net metal3 [expr {$end == 0 ? 0.2 : $end - 0.2}] $level }
  }
}

# DEVICE WIRING
# Devices are drawn in metal1 only. Drains rise on metal3 to a bar above the device, sources fall on metal2 to a bar
# below, and the top gate strip is carried out to the left on metal2. The stubs sit outside the device: gate on the
# left (moved sideways until its way to the track is free), drain and source on the right, the body on the guard
# ring's right side.
proc mos {name fingers width drain gate source body {isolated 0}} {
  global term ring extent
  lassign $extent($name) left bottom right top
  set contacts [lsort -real -index 0 $term($name.contacts)]
  set first [lindex $contacts 0 0]
  set pitch [expr {[lindex $contacts 1 0] - $first}]
  set middle [lindex $contacts 0 1]
  lassign [lindex $term($name.G) 0] gatex gatey
  if {$gatey < $middle} { set gatey [expr {2 * $middle - $gatey}] }
  set above [expr {$middle + $width / 2.0 + 1.3}]
  set below [expr {$middle - $width / 2.0 - 1.3}]
  set drains {}
  set sources {}
  for {set index 0} {$index <= $fingers} {incr index} {
    set x [expr {$first + $index * $pitch}]
    if {$index % 2 == 0} {
      set y $middle
      rect metal2 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
      rect metal3 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] $above
      rect via1 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] $y
      rect via2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.2}]
      lappend drains $x
    } else {
      set y $middle
      rect metal2 [expr {$x - 0.13}] [expr {$y + 0.25}] [expr {$x + 0.13}] $below
      rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
      lappend sources $x
    }
  }
  rect metal1 [expr {$gatex - 0.15}] [expr {$gatey - 0.105}] [expr {$gatex + 0.15}] [expr {$gatey + 0.105}]
  rect metal2 [expr {$gatex - 0.15}] [expr {$gatey - 0.105}] [expr {$gatex + 0.15}] [expr {$gatey + 0.105}]
  rect via1 [expr {$gatex - 0.1}] [expr {$gatey - 0.1}] [expr {$gatex + 0.1}] [expr {$gatey + 0.1}]
  if {$fingers == 1} {
    set lower [expr {2 * $middle - $gatey}]
    rect metal1 [expr {$gatex - 0.22}] [expr {$lower - 0.105}] [expr {$gatex + 0.22}] [expr {$lower + 0.105}]
  }
  set margin [expr {$isolated ? 2.6 : 0}]
  set gatestub [expr {$left - 0.7 - $margin}]
  foreach offset {0 -0.2 0.2 -0.4 0.4 -0.6 0.6 -0.8 0.8 -1.0 1.0 -1.2 1.2 -1.4 1.4 -1.6 1.6 -1.8 1.8 -2.0 2.0 -2.2 2.2} {
    if {[clear [expr {$gatestub + $offset}] $gatey [track $gate] $gate]} break
  }
  set gatestub [expr {$gatestub + $offset}]
  set drainx [expr {$right + 0.7 + $margin}]
  set sourcex [expr {$right + 1.6 + $margin}]
  rect metal3 [expr {[lindex $drains 0] - 0.13}] [expr {$above - 0.2}] [expr {$drainx + 0.2}] [expr {$above + 0.2}]
  rect metal2 [expr {[lindex $sources 0] - 0.13}] [expr {$below - 0.2}] [expr {$sourcex + 0.2}] [expr {$below + 0.2}]
  rect metal2 $gatestub [expr {$gatey - 0.105}] $gatex [expr {$gatey + 0.105}]
  drop $gate $gatestub $gatey 2
  drop $drain $drainx $above 3
  drop $source $sourcex $below 2
  drop $body $ring($name) $middle 1 1
  if {$isolated} { isolate $name $left $bottom $right $top }
}

# The follower's own p-well: an n-well ring on vdd with buried n-layer under the whole of it.
proc isolate {name left bottom right top} {
  set x1 [expr {$left - 2.6}]
  set x2 [expr {$right + 2.6}]
  set y1 [expr {$bottom - 2.6}]
  set y2 [expr {$top + 2.6}]
  foreach {layer inset} {nwell 0 nsubdiff 0.3 nsubdiffcont 0.6} {
    set a [expr {$x1 + $inset}]
    set b [expr {$x2 - $inset}]
    set c [expr {$y1 + $inset}]
    set d [expr {$y2 - $inset}]
    set thick [expr {1.6 - 2 * $inset}]
    rect $layer $a $c $b [expr {$c + $thick}]
    rect $layer $a [expr {$d - $thick}] $b $d
    rect $layer $a $c [expr {$a + $thick}] $d
    rect $layer [expr {$b - $thick}] $c $b $d
  }
  rect dnwell [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]
  drop vdd [expr {$x1 + 0.8}] [expr {($y1 + $y2) / 2.0}] 1
}

# resistor heads carry metal2; the top one is taken out to the left, the bottom one to the right
proc resistor {name plus minus} {
  global term
  lassign [lindex $term($name.R1) 0] x1 y1
  lassign [lindex $term($name.R2) 0] x2 y2
  if {$y1 < $y2} { lassign [list $x1 $y1 $x2 $y2 $minus $plus] x2 y2 x1 y1 plus minus }
  rect metal2 [expr {$x1 - 0.9}] [expr {$y1 - 0.23}] [expr {$x1 + 0.18}] [expr {$y1 + 0.15}]
  rect metal2 [expr {$x2 - 0.18}] [expr {$y2 - 0.15}] [expr {$x2 + 0.9}] [expr {$y2 + 0.23}]
  drop $plus [expr {$x1 - 0.8}] $y1 2
  drop $minus [expr {$x2 + 0.8}] $y2 2
}

proc dummy_resistor {name} {
  global term
  lassign [lindex $term($name.R1) 0] x1 y1
  lassign [lindex $term($name.R2) 0] x2 y2
  set low [expr {min($y1, $y2)}]
  rect metal2 [expr {$x1 - 0.18}] [expr {$low - 0.15}] [expr {$x1 + 0.18}] [expr {max($y1, $y2) + 0.15}]
  rect metal2 $x1 [expr {$low - 0.15}] [expr {$x1 + 0.9}] [expr {$low + 0.23}]
  drop vss [expr {$x1 + 0.8}] $low 2
}

# A bottom plate whose net has a track under the capacitor row falls to it on metal5 from the plate's lower edge.
proc fall {net candidates y} {
  set level [track $net]
  set x [free $net $level $candidates "bottom plate"]
  rect metal5 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $level
  stack $x $level 3 5
  claim $x $level $level $net
  reach $net $x
}

# C1 is the top plate (metal6 over the contact), C2 the bottom plate's metal5, which is free along the top edge
proc capacitor {name top bottom width} {
  global term tracks
  lassign [lindex $term($name.C1) 0] x y
  set half [expr {$width / 2.0}]
  set edge [expr {$y + $half + 0.6}]
  # Small plates search at least 3 um either side, since a C_F piece under 4.8 um found no free place within its
  # own edge.
  set candidates {}
  for {set step 0} {$step * 0.2 <= max($half + 0.6, 3.0)} {incr step} {
    lappend candidates [expr {$x + $step * 0.2}] [expr {$x - $step * 0.2}]
  }
  set upper [rise $top $x $candidates $y [expr {$edge + 2.4}] top]
  if {[track $bottom] < $y} {
    set candidates {}
    for {set shift [expr {$half + 0.1}]} {$shift > -$half - 0.2} {set shift [expr {$shift - 0.2}]} {
      lappend candidates [expr {$x + $shift}]
    }
    fall $bottom $candidates [expr {$y - $half - 0.3}]
    return
  }
  set candidates {}
  for {set shift [expr {$half + 1.2}]} {$shift > -$half - 1.3} {set shift [expr {$shift - 0.2}]} {
    if {abs($x + $shift - $upper) >= 1.6} { lappend candidates [expr {$x + $shift}] }
  }
  set start [expr {$x + $half + 0.1}]
  rise $bottom $start $candidates [expr {$edge - 0.3}] [expr {$edge + 0.8}] bottom
}

# a capacitor hung below another in parallel joins it by a metal6 strap at the centre and a metal5 strap at the side
proc hang {name upper width} {
  global term
  lassign [lindex $term($name.C1) 0] x y
  lassign [lindex $term($upper.C1) 0] top_x top_y
  set half [expr {$width / 2.0}]
  rect metal6 [expr {$x - 0.9}] $y [expr {$x + 0.9}] $top_y
  rect metal5 [expr {$x + $half - 0.2}] $y [expr {$x + $half + 0.4}] $top_y
}

# NETLISTS
# Sizes and connections are read from the schematic netlists, so a resized device needs no edit here.
proc microns {text} {
  if {[regexp {^([-0-9.e+]+)u$} $text -> number]} { return [expr {double($number)}] }
  return [expr {double($text) * 1e6}]
}

proc read_netlist {path} {
  global device subckt
  set handle [open $path]
  set text [string map {"\n+" " "} [read $handle]]
  close $handle
  foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[lindex $words 0] eq ".subckt"} {
      set cell [lindex $words 1]
      set subckt($cell) [lrange $words 2 end]
      continue
    }
    if {![string match x* [lindex $words 0]]} continue
    set first [lsearch -regexp $words {=}]
    if {$first < 0} { set first [llength $words] }
    set model [lindex $words [expr {$first - 1}]]
    set nets [lrange $words 1 [expr {$first - 2}]]
    set values [dict create m 1 ng 1]
    foreach pair [lrange $words $first end] {
      lassign [split $pair =] key value
      dict set values $key $value
    }
    set name [string range [lindex $words 0] 1 end]
    set device($cell.$name) [dict create model $model nets $nets values $values]
  }
}

proc nets {name} {
  global device
  return [dict get $device(allpass.$name) nets]
}

proc size {name key} {
  global device
  return [microns [dict get $device(allpass.$name) values $key]]
}

proc fingers {name} {
  global device
  return [dict get $device(allpass.$name) values ng]
}

# ALLPASS
# Devices stand in one row above the channel and capacitors hang in one row below it. The p side is on the left and
# the n side mirrors it on the right; the matched groups (core pair, loads with the degeneration resistor, C_F) are
# common-centroid in the middle. A piece is {name device count}: one of count equal parts of a schematic device.
proc allpass {} {
  global tracks reach verticals extent device subckt east_edge
  array unset tracks
  array unset reach
  set verticals {}

  # DEVICE ROW
  set row {}
  foreach side {p n} {
    set group [list [list mi$side mi$side 1] [list mf$side mf$side 1] [list ms$side ms$side 1]]
    if {[info exists device(allpass.rk$side)]} { lappend group [list rk$side rk$side 1] }
    lappend group [list mc$side mc$side 1] [list rse$side rse$side 1] [list rg$side rg$side 1]
    lappend group [list mt$side mt$side 1]
    lappend row $group
  }
  set centre {}
  foreach {piece part} {dummyl mp mpa mp mna mn mnb mn mpb mp dummyr mp} {
    lappend centre [list $piece $part 2]
  }
  foreach {piece part} {rdl rlp rlpa rlp rlna rln rsa rs rsb rs rlnb rln rlpb rlp rdr rlp} {
    lappend centre [list $piece $part 2]
  }
  foreach part {mct ma mb mla mlb mo mot} { lappend centre [list $part $part 1] }
  set west_group [lindex $row 0]
  set centre_group $centre
  set east_group [lreverse [lindex $row 1]]
  set row [concat $west_group $centre_group $east_group]

  # CAPACITOR ROW
  # The input capacitor and the level-shift capacitor are split into pieces hung in pairs, one under the other, so
  # that the capacitor row is no wider than the device row. The fourth entry of a piece names the one it hangs under.
  set caps {}
  foreach side {p n} {
    set group [list [list cc${side}0 cc$side 4 ""] [list cc${side}1 cc$side 4 cc${side}0]]
    lappend group [list cc${side}2 cc$side 4 ""] [list cc${side}3 cc$side 4 cc${side}2]
    if {[info exists device(allpass.ck$side)]} {
      lappend group [list ck${side}0 ck$side 2 ""] [list ck${side}1 ck$side 2 ck${side}0]
    }
    foreach k {3 2 1 0} { lappend group [list ca$side$k ca$side$k 1 ""] [list cb$side$k cb$side$k 1 ""] }
    lappend caps $group
  }
  set centre [list {cfpa cfp 2 ""} {cfna cfn 2 ""} {ccm ccm 1 ""} {cfnb cfn 2 ""} {cfpb cfp 2 ""}]
  set caps [concat [lindex $caps 0] $centre [lreverse [lindex $caps 1]]]

  # TUNE BANK
  # The switch and the two resistors of every bit stand under the bit's capacitors, below a short channel of their own,
  # which keeps the bank's middle nodes small.
  set bank {}
  foreach side {p n} {
    foreach k {3 2 1 0} { lappend bank [list $side $k] }
  }

  # EVERY DEVICE DRAWN
  set drawn {}
  foreach item [concat $row $caps] { lappend drawn [lindex $item 1] }
  foreach item $bank {
    lassign $item side k
    lappend drawn rx$side$k ry$side$k msw$side$k
  }
  foreach key [array names device allpass.*] {
    set name [string range $key 8 end]
    if {[dict get $device($key) model] ne "cparasitic" && $name ni $drawn} { error "allpass device $name is not placed" }
  }

  # TRACKS
  set ports $subckt(allpass)
  set inner {}
  foreach item [concat $row $caps] {
    if {[string match dummy* [lindex $item 0]] || [string match rd? [lindex $item 0]]} continue
    foreach net [nets [lindex $item 1]] {
      if {[regexp {^[xy][pn]\d$} $net]} continue
      if {$net ni $ports && $net ni $inner} { lappend inner $net }
    }
  }
  # Every track of the signal path lies between two quiet tracks (supplies, bias, tune, bank and loop nodes), so that
  # the p and n nodes do not couple to each other or to a neighbour of the other side.
  set loud {}
  foreach net {inp inn outp outn gp gn dp dn bp bn fp fn sp sn cm} {
    if {$net in $ports || $net in $inner} { lappend loud $net }
  }
  set quiet {}
  foreach net [concat $ports $inner] {
    if {$net ni $loud} { lappend quiet $net }
  }
  set order [list [lindex $quiet 0]]
  foreach net $loud other [lrange $quiet 1 end] {
    if {$net ne ""} { lappend order $net }
    if {$other ne ""} { lappend order $other }
  }
  # The gate and drain tracks of the core keep 2 um to their neighbours, which halves their coupling to the bias
  # lines beside them.
  set level 1.5
  foreach net $order {
    set width [expr {$net in {vdd vss} ? 1.6 : 0.24}]
    set space [expr {$net in {gp gn dp dn} ? 2.0 : ($width < 1 ? 0.76 : 0.6)}]
    set level [expr {$level + $width / 2.0 + max($space - 0.76, 0)}]
    set tracks($net) [list $level $width]
    set level [expr {$level + $width / 2.0 + $space}]
  }
  set base [expr {$level + 3.0}]

  # PLACE DEVICES
  set mos_options {topc 1 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0 guard 1}
  set x 3.0
  foreach item $row {
    lassign $item piece part count
    set model [dict get $device(allpass.$part) model]
    if {$model in {rhigh rppd}} {
      set right [place $piece $x $base 0 $model w [expr {[size $part w] / $count}] l [size $part l] guard 0 bar 0]
      set x [expr {$right + 2.2}]
    } else {
      set isolated [expr {$model eq "sg13_lv_nmos" && [lindex [nets $part] 3] ne "vss"}]
      set gap [expr {$isolated ? 2.6 : 0}]
      set x [expr {$x + $gap}]
      set count [expr {[fingers $part] / $count}]
      set width [expr {[size $part w] / [fingers $part]}]
      set right [place $piece $x [expr {$base + $gap + 0.3}] 0 $model w $width l [size $part l] nf $count {*}$mos_options]
      set x [expr {$right + 3.6 + $gap}]
    }
  }

  # PLACE CAPACITORS
  set x 3.0
  foreach item $caps {
    lassign $item piece part count upper
    if {$upper ne ""} continue
    set side [snap [expr {[size $part w] / sqrt($count)}]]
    set right [place $piece $x [expr {-3.0 - $side - 1.2}] 0 cap_cmim w $side l $side]
    set x [expr {$right + 3.0}]
  }
  foreach item $caps {
    lassign $item piece part count upper
    if {$upper eq ""} continue
    lassign $extent($upper) left bottom
    set side [snap [expr {[size $part w] / sqrt($count)}]]
    place $piece $left [expr {$bottom - 4.0 - $side - 1.2}] 0 cap_cmim w $side l $side
  }
  # ALIGN DEVICE ROW
  # The core pair moves over C_F and the n group to the east end of the capacitor row, so that the gate and drain
  # tracks of both sides span little more than the capacitors they join.
  lassign $extent(ccm) left bottom right
  set target [expr {($left + $right) / 2.0}]
  set middle [expr {([lindex $extent(mna) 2] + [lindex $extent(mnb) 0]) / 2.0}]
  set names {}
  foreach item $centre_group { lappend names [lindex $item 0] }
  shift_pieces $names [expr {$target - $middle}]
  set names {}
  foreach item $east_group { lappend names [lindex $item 0] }
  set last [lindex $east_group end 0]
  shift_pieces $names [expr {$x - 3.0 - [lindex $extent($last) 2]}]
  set east_edge [expr {max($x, [lindex $extent($last) 2] + 3.6)}]

  # BANK CHANNEL AND DEVICES
  set floor 0
  foreach item $bank {
    lassign $item side k
    set floor [expr {min($floor, [lindex $extent(ca$side$k) 1], [lindex $extent(cb$side$k) 1])}]
  }
  set level [expr {$floor - 2.0}]
  foreach group [list vss_bank {xp3 xn3} {yp3 yn3} {xp2 xn2} {yp2 yn2} {xp1 xn1} {yp1 yn1} {xp0 xn0} {yp0 yn0}] {
    set level [expr {$level - 0.2}]
    foreach net $group { set tracks($net) [list $level 0.4] }
    set level [expr {$level - 0.8}]
  }
  set top [expr {$level - 2.5}]
  set mos_bank {topc 1 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0 guard 1}
  foreach item $bank {
    lassign $item side k
    lassign [lsort -real -index 1 [list [list ca$side$k {*}$extent(ca$side$k)] [list cb$side$k {*}$extent(cb$side$k)]]] first second
    set gap [expr {([lindex $first 3] + [lindex $second 1]) / 2.0}]
    set near [expr {[string match ca* [lindex $first 0]] ? "rx" : "ry"}]
    set far [expr {$near eq "rx" ? "ry" : "rx"}]
    set width [expr {[size msw$side$k w] / [fingers msw$side$k]}]
    place_top msw$side$k [expr {$gap + 0.7}] [expr {$top - 0.5}] sg13_lv_nmos w $width l [size msw$side$k l] \
      nf [fingers msw$side$k] {*}$mos_bank
    place_top $near$side$k [expr {$gap - 3.5}] $top rhigh w [size $near$side$k w] l [size $near$side$k l] guard 0 bar 0
    set right [lindex $extent(msw$side$k) 2]
    place_top $far$side$k [expr {$right + 3.2}] $top rhigh w [size $far$side$k w] l [size $far$side$k l] guard 0 bar 0
  }

  terminals allpass

  # WIRE DEVICES
  foreach item $row {
    lassign $item piece part count
    set model [dict get $device(allpass.$part) model]
    if {[string match dummy* $piece]} {
      mos $piece [expr {[fingers $part] / $count}] [expr {[size $part w] / [fingers $part]}] vss vss vss vss
    } elseif {[string match rd? $piece]} {
      dummy_resistor $piece
    } elseif {$model in {rhigh rppd}} {
      resistor $piece {*}[lrange [nets $part] 0 1]
    } else {
      set isolated [expr {$model eq "sg13_lv_nmos" && [lindex [nets $part] 3] ne "vss"}]
      mos $piece [expr {[fingers $part] / $count}] [expr {[size $part w] / [fingers $part]}] {*}[nets $part] $isolated
    }
  }

  # WIRE BANK
  foreach item $bank {
    lassign $item side k
    lassign [nets msw$side$k] drain gate source body
    resistor rx$side$k [lindex [nets rx$side$k] 0] vss_bank
    resistor ry$side$k [lindex [nets ry$side$k] 0] vss_bank
    mos msw$side$k [fingers msw$side$k] [expr {[size msw$side$k w] / [fingers msw$side$k]}] $drain $gate $source vss_bank
  }
  foreach side {p n} {
    lassign $extent(ca${side}3) left bottom right
    set x [expr {$side eq "p" ? $left - 1.5 : $right + 1.5}]
    set step [expr {$side eq "p" ? -0.2 : 0.2}]
    while {![clear $x [track vss_bank] [track vss] vss]} { set x [expr {$x + $step}] }
    drop vss $x [track vss_bank] 3
    reach vss_bank $x
  }

  # WIRE CAPACITORS
  foreach item $caps {
    lassign $item piece part count upper
    set width [snap [expr {[size $part w] / sqrt($count)}]]
    if {$upper ne ""} {
      hang $piece $upper $width
    } else {
      capacitor $piece {*}[nets $part] $width
    }
  }

  draw_tracks $ports {inn outn} $east_edge
}

# DELAY LINE
# Stage 1 is on top. Every port track of a stage runs out on metal3, to a metal4 spine when the net is shared with
# another stage, or to its own pin. The n side of the signal path leaves on the right, everything else on the left.
# The inter-stage spines stand nearest the cell with wide spaces around them, to keep their coupling low.
proc delay_line {} {
  global tracks device subckt east_edge
  load allpass
  select top cell
  lassign [select bbox] left bottom right top
  select clear
  set pitch [expr {ceil($top - $bottom) + 8.0}]
  set stages {}
  foreach key [lsort [array names device delay_line.*]] {
    if {[dict get $device($key) model] eq "allpass"} { lappend stages $key }
  }
  set uses [dict create]
  set east {}
  foreach key $stages {
    foreach port $subckt(allpass) net [dict get $device($key) nets] {
      dict incr uses $net
      if {$port in {inn outn}} { lappend east $net }
    }
  }
  set spinex [dict create]
  set west_x -2.0
  set east_x [expr {$east_edge + 2.0}]
  foreach net $subckt(delay_line) {
    if {[dict get $uses $net] < 2} continue
    set width [expr {$net in {vdd vss} ? 2.0 : 0.4}]
    set space [expr {[regexp {^o\d[pn]$} $net] ? 4.0 : 1.0}]
    if {$net in $east} {
      set east_x [expr {$east_x + $width / 2.0}]
      dict set spinex $net $east_x
      set east_x [expr {$east_x + $width / 2.0 + $space}]
    } else {
      set west_x [expr {$west_x - $width / 2.0}]
      dict set spinex $net $west_x
      set west_x [expr {$west_x - $width / 2.0 - $space}]
    }
  }
  set west_x [expr {$west_x - 1.0}]
  set east_x [expr {$east_x + 1.0}]

  load delay_line
  set index 0
  foreach key $stages {
    set y [expr {-$index * $pitch}]
    incr index
    box values 0 ${y}um 0 ${y}um
    getcell allpass child 0 0
    identify [string range $key 11 end]
    select clear
    foreach port $subckt(allpass) net [dict get $device($key) nets] {
      lassign $tracks($port) level width
      set level [expr {$level + $y}]
      set half [expr {$width / 2.0}]
      set start [expr {$net in $east ? $east_edge : 0}]
      if {[dict exists $spinex $net]} {
        set x [dict get $spinex $net]
        set reach [expr {$x + ($net in $east ? 0.6 : -0.6)}]
        rect metal3 $reach [expr {$level - $half}] $start [expr {$level + $half}]
        lappend levels($net) $level
        set size [expr {$net in {vdd vss} ? 1.2 : 0.3}]
        square metal4 $x $level [expr {max($size, 0.44)}]
        square via3 $x $level $size
      } else {
        set end [expr {$net in $east ? $east_x : $west_x}]
        rect metal3 $end [expr {$level - $half}] $start [expr {$level + $half}]
        dict set pins $net [list [expr {$end + ($net in $east ? -0.2 : 0.2)}] $level metal3]
      }
    }
  }
  dict for {net x} $spinex {
    set width [expr {$net in {vdd vss} ? 2.0 : 0.4}]
    set low [tcl::mathfunc::min {*}$levels($net)]
    set high [tcl::mathfunc::max {*}$levels($net)]
    rect metal4 [expr {$x - $width / 2.0}] [expr {$low - 1.0}] [expr {$x + $width / 2.0}] [expr {$high + 1.0}]
    dict set pins $net [list $x $high metal4]
  }

  # PINS
  foreach net $subckt(delay_line) {
    lassign [dict get $pins $net] x y layer
    pin $net $layer $x $y
  }
  save delay_line
}

read_netlist ../netlist/allpass.spice
read_netlist ../../spice/delay_line.spice
cellname rename (UNNAMED) allpass
load allpass
allpass
save allpass
delay_line
writeall force
gds write delay_line.gds
quit -noprompt
