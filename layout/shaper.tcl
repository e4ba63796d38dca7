# kosa-pulse shaper layout

# OTA sizes in um, w per finger
set pair_w 5;       set pair_l 2
set load_w 1;       set load_l 8
set source_w 2;     set source_l 2
set sink_w 1.5;     set sink_l 1

# The tail source M0 (two fingers) and the output source M5 (three) form one strip with
# joined gates, its contacts vdd, tail, vdd, out, vdd and out.
set source_fingers 5

# capacitor sides in um
set c1_side 48.44
set c2_side 18.2
set cc_side 15.22

# Resistor bank, left to right. Every unit is the same rppd, Rs sits in the middle of
# the Rf units so that both share one centroid, and a dummy closes each end.
set bank {dummy rf1 rf2 rf3 rf4 rf5 rf6 rf7 rs1 rs2 rf8 rf9 rf10 rf11 rf12 rf13 rf14 rz dummy}
set unit_pitch 1.36

set top shaper
set output build/gds/shaper.gds
source layout/draw.tcl

# stack vias from metal2 up to metal4
proc riser_foot {x y} {
  via 2 $x $y long long
  via 3 $x $y long long
}

# draw the devices
device pair sg13_lv_pmos $pair_w $pair_l 10 both
device load sg13_lv_nmos $load_w $load_l 1 top
device source sg13_lv_pmos $source_w $source_l $source_fingers bottom 1
device sink sg13_lv_nmos $sink_w $sink_l 1 top
capacitor cap1 $c1_side
capacitor cap2 $c2_side
capacitor capc $cc_side

# read the resistor unit that the kit's PCell drew
gds readonly true
gds read build/gds/shaper_rppd.gds
load rppd_unit -silent
select top cell
set bbox(rppd_unit) [box values]

load $top -silent

# Levels, bottom up: the VSS rail, the bank's routing channel, the loads and M6, the
# pair, the source strip and the VDD rail. The capacitors sit above the OTA, level with
# the top of the bank.
set vss_y -5.4
set track_y [dict create in -1.2 fb -1.85 nrs -2.5 vm -3.15 nz -3.8 out -4.45]
set head_y -0.28
set load_y0 1.5
set load_pitch 1.9
set sink_y 3.5
set pair_y 16.5
set source_y 23.0
set vdd_y 25.0
set cap_row_top 57.0
set block_top [lindex $bbox(rppd_unit) 3]

# Columns, left to right: the bank, a corridor with the fb, nrs and vm risers, then the
# capacitors with the OTA under them.
set block_left -1.0
set bank_right [expr {[llength $bank] * $unit_pitch}]
set riser_x [dict create fb [expr {$bank_right + 1.3}] nrs [expr {$bank_right + 2.0}] \
    vm [expr {$bank_right + 2.7}]]
set cap_left [expr {$bank_right + 5.2}]
set ota_x [expr {$cap_left + 19.0}]
set sink_x [expr {$ota_x + 8.0}]
set block_right [expr {$cap_left + $c1_side + 1.2 + 0.4}]

# place the bank
set position 0
foreach role $bank {
  place unit$position rppd_unit [expr {$position * $unit_pitch}] 0
  incr position
}

# find a unit's plus or minus head
proc head {role side} {
  set position [lsearch $::bank $role]
  set x [expr {$position * $::unit_pitch + ($side eq "plus" ? 0.25 : 0.93)}]
  list $x $::head_y
}

# join one unit to the next with a metal1 bar between their heads
proc join_units {from to} {
  lassign [head $from minus] x1
  lassign [head $to plus] x2
  rect m1 [expr {$x1 - 0.23}] -0.43 [expr {$x2 + 0.23}] -0.13
}

# chain the units
for {set k 1} {$k < 14} {incr k} {
  if {$k == 7} continue
  join_units rf$k rf[expr {$k + 1}]
}
join_units rs1 rs2

# join Rf7 and Rf8 over the Rs units on metal2
lassign [head rf7 minus] x1
lassign [head rf8 plus] x2
via 1 $x1 $head_y x x
via 1 $x2 $head_y x x
wire m2 $x1 $head_y $x2 $head_y

# drop a bank terminal to its track
proc drop {role side net} {
  lassign [head $role $side] x
  set y [dict get $::track_y $net]
  rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] -0.13
  via 1 $x $y y x
  list $x $y
}
set bank_pin(fb) [drop rf1 plus fb]
set bank_pin(in) [drop rs1 plus in]
set bank_pin(nrs) [drop rs2 minus nrs]
set bank_pin(vm) [drop rf14 minus vm]
set bank_pin(nz) [drop rz plus nz]
set bank_pin(out) [drop rz minus out]

# tie the dummies to the VSS rail
foreach position [list 0 [expr {[llength $bank] - 1}]] {
  set x [expr {$position * $unit_pitch + 0.25}]
  rect m1 [expr {$x - 0.23}] -0.43 [expr {$x + 0.91}] -0.13
  rect m1 [expr {$x - 0.13}] $vss_y [expr {$x + 0.13}] -0.13
}

# draw the VSS rail, which is also the bank's substrate tap
tap p $block_left $block_right $vss_y

# Stack M3 (A) and M4 (B) as dummy, A, B, B, A, dummy. A drains on the left and is
# diode connected, B drains on the right, and every gate is on d1.
set load_half [expr {[width load] / 2.0}]
set strap_offset [expr {$load_half + 0.56}]
set d1_x [expr {$ota_x - $load_half + 0.15}]
set d2_x [expr {$ota_x + $load_half - 0.15}]
set d1_bottom ""
foreach role {dummy a b b a dummy} index {0 1 2 3 4 5} {
  set y [expr {$load_y0 + $index * $load_pitch}]
  place load$index load $ota_x $y
  lassign [contact load$index 0] left_x contact_y
  lassign [contact load$index 1] right_x
  lassign [gate load$index 0] gate_x gate_y
  switch $role {
    dummy {
      rect m1 [expr {$left_x - 0.13}] [expr {$contact_y - 0.1}] [expr {$right_x + 0.13}] [expr {$gate_y + 0.08}]
      set vss_sides {left right}
    }
    a {
      rect m1 [expr {$left_x - 0.13}] [expr {$contact_y - 0.1}] [expr {$left_x + 0.29}] [expr {$gate_y + 0.08}]
      contact_via [list $left_x $contact_y]
      if {$d1_bottom eq ""} { set d1_bottom $contact_y }
      set vss_sides right
    }
    b {
      contact_via [list $right_x $contact_y]
      gate_via [list $gate_x $gate_y] up
      set vss_sides left
    }
  }
  foreach side $vss_sides {
    set x [expr {$side eq "left" ? $left_x : $right_x}]
    set strap [expr {$ota_x + ($side eq "left" ? -$strap_offset : $strap_offset)}]
    rect m1 $x [expr {$contact_y - 0.18}] $strap [expr {$contact_y + 0.18}]
  }
}
set stack_top [expr {$load_y0 + 5 * $load_pitch + [lindex $bbox(load) 3]}]
foreach side {-1 1} {
  set strap [expr {$ota_x + $side * $strap_offset}]
  wire m1 $strap $vss_y $strap [expr {$stack_top + 0.2}] 0.3
}

# join the A drains and the gates on d1
set join_y [expr {$stack_top + 0.6}]
set gate_bottom [expr {$load_y0 + 2 * $load_pitch + [lindex $shape(load) 4] + 0.07}]
wire m2 $d1_x $d1_bottom $d1_x $join_y
wire m2 $ota_x $gate_bottom $ota_x $join_y
wire m2 [expr {$d1_x - 0.1}] $join_y [expr {$ota_x + 0.1}] $join_y
riser_foot $d1_x $join_y

# Set the output riser right of the pair and the nz riser right of Cc. Cc is placed so
# that d2's riser, whose top metal pad is 1.64 um wide, lands wholly on its top plate.
lassign $bbox(pair) - - pair_half_width
dict set riser_x out [expr {$ota_x + $pair_half_width + 2.14}]
set cc_x [expr {$d2_x - 1.32 + $cc_side / 2.0 - 0.2}]
dict set riser_x nz [expr {$cc_x + $cc_side / 2.0 + 1.9}]

# place M6 beside the loads, its gate on d2
place sink sink $sink_x $sink_y
set sink_gate [gate_via [gate sink 0] up]
lassign [contact sink 0] x y
contact_via [list $x $y]
wire m2 $x $y [dict get $riser_x out] $y
riser_foot [dict get $riser_x out] $y
lassign [contact sink 1] x y
rect m1 [expr {$x - 0.13}] $vss_y [expr {$x + 0.13}] $y
set d2_bottom [lindex $sink_gate 1]
wire m2 $d2_x $d2_bottom $d2_x $join_y
wire m2 [expr {$d2_x - 0.1}] $d2_bottom [lindex $sink_gate 0] $d2_bottom
riser_foot $d2_x $join_y

# place the input pair as dummy, A A B B B B A A, dummy
place pair pair $ota_x $pair_y
set tail_top_y [expr {$pair_y + 0.35 * $pair_w}]
set tail_bottom_y [expr {$pair_y - 0.35 * $pair_w}]
set d1_track_y [expr {$pair_y + 0.125 * $pair_w}]
set d2_track_y [expr {$pair_y - 0.125 * $pair_w}]
foreach j {0 1 3 5 7 9 10} {
  lassign [contact pair $j] x
  foreach y [list $tail_top_y $tail_bottom_y] { stack $x $y }
}
foreach j {2 8} { lassign [contact pair $j] x; stack $x $d1_track_y }
foreach j {4 6} { lassign [contact pair $j] x; stack $x $d2_track_y }

# tie the dummies' gates to the tail
foreach k {0 9} j {0 10} side {-1 1} {
  lassign [gate pair $k] gate_x gate_y
  lassign [contact pair $j] contact_x
  rect m1 [expr {$contact_x + $side * 0.13}] [expr {$gate_y - 0.4}] [expr {($contact_x + $gate_x) / 2.0}] [expr {$gate_y + 0.08}]
}

# run the vm gate line to its riser and the vbl line to the right edge
foreach k {1 2 7 8} { set vm_line_y [lindex [gate_via [gate pair $k] up] 1] }
foreach k {3 4 5 6} { set vbl_line_y [lindex [gate_via [gate pair $k bottom] down] 1] }
lassign [gate pair 8] gate_last
lassign [gate pair 3] vbl_first
wire m2 [dict get $riser_x vm] $vm_line_y $gate_last $vm_line_y 0.29
riser_foot [dict get $riser_x vm] $vm_line_y
wire m2 $vbl_first $vbl_line_y $block_right $vbl_line_y 0.29

# join the pair's contacts on metal3 tracks
lassign [contact pair 0] pair_c0
lassign [contact pair 2] pair_c2
lassign [contact pair 4] pair_c4
lassign [contact pair 8] pair_c8
lassign [contact pair 10] pair_c10
wire m3 $pair_c0 $tail_top_y $pair_c10 $tail_top_y
wire m3 $pair_c0 $tail_bottom_y $pair_c10 $tail_bottom_y
wire m3 $pair_c2 $d1_track_y $pair_c8 $d1_track_y
wire m3 $pair_c4 $d2_track_y $d2_x $d2_track_y

# bring d1 and d2 up from the loads
via 3 $d1_x $d1_track_y x y
wire m4 $d1_x $join_y $d1_x $d1_track_y 0.3
via 3 $d2_x $d2_track_y x y

# Tie the pair's well to the tail at both ends, because the pair is wider than the
# 20 um that one tap may reach.
lassign [bbox_of pair] pair_left pair_bottom pair_right pair_top
foreach x [list [expr {$pair_left - 1.2}] [expr {$pair_right + 1.2}]] contact_x [list $pair_c0 $pair_c10] {
  column_tap n $x [expr {$pair_y - 2.0}] [expr {$pair_y + 2.0}]
  rect m1 $x [expr {$pair_y - 0.15}] $contact_x [expr {$pair_y + 0.15}]
}
rect nwell [expr {$pair_left - 1.8}] $pair_bottom [expr {$pair_right + 1.8}] $pair_top

# place the source strip
place source source $ota_x $source_y
foreach j {0 2 4} {
  lassign [contact source $j] x y
  rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $vdd_y
}

# drop the tail to the pair
lassign [contact source 1] x y
stack $x $y
wire m3 $x $y $x $tail_top_y

# join the output drains to the output riser
set out_y [lindex [contact source 3] 1]
foreach j {3 5} {
  lassign [contact source $j] x
  stack $x $out_y
}
lassign [contact source 3] x
wire m3 $x $out_y [dict get $riser_x out] $out_y
via 3 [dict get $riser_x out] $out_y x y

# run the vbp gate line to the right edge
set vbp_pin [gate_via [gate source 0 bottom] down]
wire m2 [lindex $vbp_pin 0] [lindex $vbp_pin 1] $block_right [lindex $vbp_pin 1] 0.29

# draw the VDD rail and the source strip's well
lassign [bbox_of source] source_left source_bottom source_right source_top
tap n [expr {$source_left + 0.5}] [expr {$source_right - 0.5}] $vdd_y
rect m1 [expr {$source_right - 0.6}] [expr {$vdd_y - 0.15}] $block_right [expr {$vdd_y + 0.15}]
rect nwell $source_left $source_bottom $source_right [expr {$vdd_y + 0.5}]

# place the capacitors, C1 above C2 and Cc
set c1_x [expr {$cap_left + $c1_side / 2.0 + 0.6}]
set c1_y [expr {$block_top - $c1_side / 2.0 - 0.6}]
set c2_x [expr {$cap_left + $c2_side / 2.0 + 0.6}]
set c2_y [expr {$cap_row_top - $c2_side / 2.0 - 0.6}]
set cc_y [expr {$cap_row_top - $cc_side / 2.0 - 0.6}]
place c1 cap1 $c1_x $c1_y
place c2 cap2 $c2_x $c2_y
place cc capc $cc_x $cc_y

# join the top plates of C1 and C2 on vm
set c1_bottom [expr {$c1_y - $c1_side / 2.0}]
set c2_top [expr {$c2_y + $c2_side / 2.0}]
rect m6 [expr {$c2_x - 1.5}] [expr {$c2_top - 1.0}] [expr {$c2_x + 1.5}] [expr {$c1_bottom + 1.0}]

# take vm from C2's top plate down to its riser
set vm_top_y [expr {$c2_y - 2.0}]
top_via [dict get $riser_x vm] $vm_top_y
rect m6 [dict get $riser_x vm] [expr {$vm_top_y - 0.82}] [expr {$c2_x - $c2_side / 2.0 + 1.0}] [expr {$vm_top_y + 0.82}]

# take d2 up to Cc's top plate
set d2_top_y [expr {$cc_y - $cc_side / 2.0 - 3.0}]
top_via $d2_x $d2_top_y
rect m6 [expr {$d2_x - 0.82}] $d2_top_y [expr {$d2_x + 0.82}] [expr {$cc_y - $cc_side / 2.0 + 1.0}]
wire m4 $d2_x $join_y $d2_x $d2_top_y 0.3

# join a bottom plate to its riser with a metal5 tab
proc bottom_tab {net x1 x2 y} {
  rect m5 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
  via 4 [dict get $::riser_x $net] $y sq sq
  set ::riser_top($net) $y
}
bottom_tab fb [expr {[dict get $riser_x fb] - 0.3}] $c2_x [expr {$c2_y - $c2_side / 2.0 + 1.0}]
bottom_tab nrs [expr {[dict get $riser_x nrs] - 0.3}] $c1_x [expr {$c1_bottom + 1.0}]
bottom_tab nz $cc_x [expr {[dict get $riser_x nz] + 0.3}] [expr {$cc_y - $cc_side / 2.0 + 1.0}]
set riser_top(vm) $vm_top_y
set riser_top(out) $out_y

# run the bank's tracks to the risers, and fb and out on to the right edge
foreach net {fb nrs vm nz out} {
  lassign $bank_pin($net) x y
  set end [expr {$net in {fb out} ? $block_right : [dict get $riser_x $net]}]
  wire m2 $x $y $end $y
  riser_foot [dict get $riser_x $net] $y
  wire m4 [dict get $riser_x $net] $y [dict get $riser_x $net] $riser_top($net) 0.3
}
lassign $bank_pin(in) x y
wire m2 $block_left $y $x $y

# label a port at the end of its line
proc edge_pin {name index layer x y {half 0.1}} {
  pin $name $index $layer [expr {$x - 0.4}] [expr {$y - $half}] $x [expr {$y + $half}]
}

# Label the ports. Nothing in the shaper uses vbn, so its pin is a bare piece of metal2
# that keeps the port order of the schematic.
edge_pin in 0 m2 [expr {$block_left + 0.4}] [dict get $track_y in]
edge_pin out 1 m2 $block_right [dict get $track_y out]
edge_pin fb 2 m2 $block_right [dict get $track_y fb]
edge_pin vbl 3 m2 $block_right $vbl_line_y 0.145
edge_pin vbn 4 m2 $block_right [expr {$vbl_line_y + 2.0}] 0.2
edge_pin vbp 5 m2 $block_right [lindex $vbp_pin 1] 0.145
edge_pin vdd 6 m1 $block_right $vdd_y 0.15
edge_pin vss 7 m1 $block_right $vss_y 0.15

# write the layout
write_layout $output
