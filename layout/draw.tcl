# kosa-pulse drawing procedures

units microns
drc off

proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# draw a straight wire
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
  set half [expr {$width / 2.0}]
  if {$x1 == $x2} {
    rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
  } else {
    rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
  }
}

# draw a via pad, long in x or y, square, or long enough to stand alone
proc pad {layer x y shape} {
  set side [expr {$layer eq "m1" ? 0.105 : 0.1}]
  switch $shape {
    x    { set hx 0.145; set hy $side }
    y    { set hx $side; set hy 0.145 }
    sq   { set hx 0.145; set hy 0.145 }
    long { set hx 0.15; set hy 0.26 }
  }
  rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# draw one via cut with its two pads
proc via {level x y {lower y} {upper y}} {
  pad m$level $x $y $lower
  pad m[expr {$level + 1}] $x $y $upper
  rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias stacked from metal1 up to metal top at one point. The pads between cuts are
# long, because a square pad alone is under the minimum metal area.
proc stack {x y {top 3}} {
  via 1 $x $y y long
  for {set level 2} {$level < $top} {incr level} { via $level $x $y long long }
}

# join pins by an M3 track, each through an M2 stub
proc track {y pins {from ""} {to ""}} {
  set xs {}
  foreach pin $pins {
    lassign $pin x pin_y
    lappend xs $x
    wire m2 $x $pin_y $x $y
    via 2 $x $y y x
  }
  if {$from ne ""} { lappend xs $from }
  if {$to ne ""} { lappend xs $to }
  wire m3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# draw a substrate or well tap under an M1 rail
proc tap {kind x1 x2 y} {
  set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
  set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
  rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
  rect $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
  rect m1 [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
}

# label a port on metal
proc pin {name index layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make $index
}

# Each device is its own cell, drawn by the kit's generator. The generator's port labels
# give the positions of the first contact, the next contact and the first gate, and are
# then erased so that only the top cell carries names.
proc device {cell type w l {fingers 1} {gate_side top} {joined 0} {extra {}}} {
  load $cell -silent
  box values 0 0 0 0
  set top [expr {$gate_side eq "top" || $gate_side eq "both"}]
  set bottom [expr {$gate_side eq "bottom" || $gate_side eq "both"}]
  set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf $fingers \
      topc $top botc $bottom conn_gates $joined guard 0 doports 1 \
      viasrc 0 viadrn 0 viagate 0] $extra]
  sg13g2::${type}_draw $params
  set names [findlabel -glob *]
  set first [expr {$fingers == 1 ? "D" : "D0"}]
  set second [expr {$fingers == 1 ? "S" : "S1"}]
  set gate [expr {($fingers == 1 || $joined) ? "G" : "G0"}]
  foreach {key name} [list first $first second $second gate $gate] {
    if {$name ni $names} { error "$::top: the generator drew $cell without label $name" }
    findlabel $name
    set geometry($key) [lrange [box values] 0 1]
  }
  select top cell
  erase labels
  set ::bbox($cell) [box values]
  set pitch [expr {[lindex $geometry(second) 0] - [lindex $geometry(first) 0]}]
  set ::shape($cell) [list [lindex $geometry(first) 0] $pitch [lindex $geometry(first) 1] \
      [lindex $geometry(gate) 0] [lindex $geometry(gate) 1]]
}

proc place {instance cell x y} {
  load $::top
  box values 0 0 0 0
  getcell $cell child 0 0 parent ${x}um ${y}um
  set ::instance($instance) [list $cell $x $y]
}

# find contact j, counted from the left
proc contact {instance j} {
  lassign $::instance($instance) cell x y
  lassign $::shape($cell) first pitch contact_y
  list [expr {$x + $first + $j * $pitch}] [expr {$y + $contact_y}]
}

# find the gate pad of finger k
proc gate {instance k {side top}} {
  lassign $::instance($instance) cell x y
  lassign $::shape($cell) first pitch contact_y gate_x gate_y
  if {$side eq "bottom" && $gate_y > $contact_y} { set gate_y [expr {2 * $contact_y - $gate_y}] }
  list [expr {$x + $gate_x + $k * 2 * ($gate_x - $first)}] [expr {$y + $gate_y}]
}

# measure a cell
proc width {cell} { lassign $::bbox($cell) x1 y1 x2 y2; expr {$x2 - $x1} }

# Via on a gate pad, moved away from the diffusion so that its metal1 adds enough area
# to a short pad.
proc gate_via {point direction} {
  lassign $point x y
  set y [expr {$y + ($direction eq "up" ? 0.07 : -0.07)}]
  via 1 $x $y x y
  list $x $y
}

# put a via on a contact
proc contact_via {point {y ""}} {
  lassign $point x contact_y
  if {$y eq ""} { set y $contact_y }
  via 1 $x $y y y
  list $x $y
}

# write the top cell to GDS and leave Magic
proc write_layout {output} {
  load $::top
  select top cell
  puts "$::top: [box width] x [box height] um"
  file mkdir [file dirname $output]
  gds write $output
  puts "$::top: wrote $output"
  quit -noprompt
}

# find a placed cell's outline
proc bbox_of {instance} {
  lassign $::instance($instance) cell x y
  lassign $::bbox($cell) x1 y1 x2 y2
  list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

# draw a vertical substrate or well tap
proc column_tap {kind x y1 y2} {
  set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
  set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
  rect $diffusion [expr {$x - 0.15}] [expr {$y1 - 0.07}] [expr {$x + 0.15}] [expr {$y2 + 0.07}]
  rect $contact [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
  rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.07}] [expr {$x + 0.15}] [expr {$y2 + 0.07}]
}

# A square cap_cmim from the kit's generator, as a cell centred on its origin. The top
# plate is TopMetal1 (m6) and the bottom plate Metal5, which extends 0.6 um beyond the
# MIM. The guard ring stays off, since it would make the device a cap_rfcmim.
proc capacitor {cell side} {
  load $cell -silent
  box values 0 0 0 0
  set params [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side guard 0 doports 0]]
  sg13g2::cap_cmim_draw $params
  select top cell
  set ::bbox($cell) [box values]
}

# Vias from metal4 up to TopMetal1, for a wire to a top plate. The TopMetal1 pad is
# 1.64 um square, the layer's minimum width.
proc top_via {x y} {
  via 4 $x $y sq sq
  rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
  rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
  rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# Draw a tap ring whose metal1 runs on the rectangle. The side contacts stop short of
# the corners, so that the cuts of two sides never crowd each other.
proc ring {kind x1 y1 x2 y2} {
  set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
  set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
  tap $kind $x1 $x2 $y1
  tap $kind $x1 $x2 $y2
  foreach x [list $x1 $x2] {
    rect $diffusion [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.3}] [expr {$x + 0.08}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
  }
}
