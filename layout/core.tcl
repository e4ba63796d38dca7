# kosa-pulse core layout

# comparator sizes in um, w summed over fingers
set tail_w 2;        set tail_l 2
set input_w 16;      set input_l 0.75
set load_w 1;        set load_l 12
set second_w 1;      set second_l 4
set mirror_w 2;      set mirror_l 2
set schmitt_pw 1;    set schmitt_nw 0.5;  set schmitt_l 0.13
set feedback_w 0.15; set feedback_l 1

# The input pair is drawn as ABBA with four fingers per side and the loads as ABBA with
# two, so input_w is split in four and load_w in two.
set input_fingers 4
set load_fingers 2

# trim DAC sizes
set unit_w 1;        set unit_l 8
set switch_w 0.5;    set switch_l 0.5
set steer_w 0.15;    set steer_l 8
set inverter_pw 1;   set inverter_nw 0.5; set inverter_l 0.13

set top core
set output build/gds/core.gds
source layout/draw.tcl

# draw the devices
device unit sg13_lv_nmos $unit_w $unit_l
device switch sg13_lv_nmos $switch_w $switch_l 2 top
device steer sg13_lv_nmos $steer_w $steer_l 4 bottom
device inverter_n sg13_lv_nmos $inverter_nw $inverter_l 1 top
device inverter_p sg13_lv_pmos $inverter_pw $inverter_l 1 bottom
device tail sg13_lv_pmos $tail_w $tail_l 1 bottom
device pair sg13_lv_pmos [expr {$input_w / $input_fingers}] $input_l 10 both
device load sg13_lv_nmos [expr {$load_w / double($load_fingers)}] $load_l 1 top
device second sg13_lv_nmos $second_w $second_l 2 top
device mirror sg13_lv_pmos $mirror_w $mirror_l 2 bottom 1
device schmitt_p sg13_lv_pmos $schmitt_pw $schmitt_l 2 bottom 1
device schmitt_n sg13_lv_nmos $schmitt_nw $schmitt_l 2 top 1
device feedback_p sg13_lv_pmos $feedback_w $feedback_l 1 bottom
device feedback_n sg13_lv_nmos $feedback_w $feedback_l 1 top

load $top -silent

# Unit plan, top row first. Numbers are bits, fix is the fixed unit on load_vth, hys
# the hysteresis unit, and - a dummy with gate, drain and source on VSS. Bit 4 fills
# the middle symmetric about both axes, bits 3, 2 and 1 sit on the next positions, and
# the fixed and hysteresis units are mirrored through the centre.
set plan {
  {- -   -   -   - -}
  {- 0   1   fix - -}
  {- 2   3   3   2 -}
  {- 3   4   4   3 -}
  {- 4   4   4   4 -}
  {- 4   4   4   4 -}
  {- 4   4   4   4 -}
  {- 3   4   4   3 -}
  {- 2   3   3   2 -}
  {- -   hys 1   - -}
  {- -   -   -   - -}
}
set unit_pitch_x 9.0
set unit_pitch_y 2.6
set rows [llength $plan]
set columns [llength [lindex $plan 0]]
set array_left [expr {-[width unit] / 2.0}]
set array_right [expr {($columns - 1) * $unit_pitch_x + [width unit] / 2.0}]
set centre_x [expr {($columns - 1) * $unit_pitch_x / 2.0}]
set vss_left [expr {$array_left - 0.9}]
set vdd_right [expr {$array_right + 1.5}]

# Switch pairs sit over the middle of the array, one per bit, and each bit's trunk rises
# straight to its pair. The hysteresis strip is shifted so that its second contact lies
# under the first pair's load_sh contact, where their two stubs meet on one line.
set switch_pitch 3.2
foreach bit {0 1 2 3 4} { set switch_x($bit) [expr {$centre_x + ($bit - 2) * $switch_pitch}] }
lassign $shape(switch) switch_first
lassign $shape(steer) steer_first steer_pitch
set steer_x [expr {$switch_x(0) + $switch_first - $steer_first - $steer_pitch}]
array set trunk_x [list bit0 $switch_x(0) bit1 $switch_x(1) bit2 $switch_x(2) bit3 $switch_x(3) \
    bit4 $switch_x(4) hysteresis $steer_x load_vth [expr {$centre_x - $switch_pitch / 2.0}]]

proc unit_net {role} {
  switch $role { - { return "" } fix { return load_vth } hys { return hysteresis } default { return bit$role } }
}

# place and wire the units
for {set row 0} {$row < $rows} {incr row} {
  set y [expr {($rows - 1 - $row) * $unit_pitch_y}]
  set nets {}
  for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $unit_pitch_x}]
    set role [lindex $plan $row $column]
    place unit_${row}_$column unit $x $y
    lassign [contact unit_${row}_$column 0] drain_x contact_y
    lassign [contact unit_${row}_$column 1] source_x
    lassign [gate unit_${row}_$column 0] gate_x gate_y

    # drop the source to the rail
    rect m1 [expr {$source_x - 0.13}] [expr {$y - 1.3}] [expr {$source_x + 0.13}] [expr {$contact_y - 0.3}]

    # tie a dummy to VSS
    if {$role eq "-"} {
      rect m1 [expr {$drain_x - 0.13}] [expr {$gate_y - 0.43}] [expr {$source_x + 0.13}] [expr {$gate_y + 0.08}]
      continue
    }
    gate_via [list $gate_x $gate_y] up
    set drain [contact_via [list $drain_x $contact_y] [expr {$contact_y + 0.285}]]
    dict lappend nets [unit_net $role] $drain
  }

  # draw the row's VSS rail
  tap p $array_left $array_right [expr {$y - 1.3}]
  rect m1 $vss_left [expr {$y - 1.45}] $array_left [expr {$y - 1.15}]

  # route each drain net to its trunk
  set offset -1.4
  foreach net [lsort [dict keys $nets]] {
    set track_y [expr {$y + $offset}]
    track $track_y [dict get $nets $net] $trunk_x($net)
    via 3 $trunk_x($net) $track_y x y
    lappend trunk_bottom($net) $track_y
    set offset [expr {$offset + 0.5}]
  }
}

# draw the vunit and vhys gate lines
set vunit_x [expr {$array_right + 0.6}]
for {set row 1} {$row < $rows - 1} {incr row} {
  set y [expr {($rows - 1 - $row) * $unit_pitch_y + [lindex $shape(unit) 4] + 0.07}]
  set first ""
  for {set column 0} {$column < $columns} {incr column} {
    set role [lindex $plan $row $column]
    if {$role eq "hys"} {
      wire m2 [expr {$array_left - 1.2}] $y [expr {$column * $unit_pitch_x + 0.3}] $y 0.29
      set vhys_y $y
    } elseif {$role ne "-" && $first eq ""} {
      set first [expr {$column * $unit_pitch_x - 0.3}]
    }
  }
  wire m2 $first $y $vunit_x $y 0.29
  lappend vunit_rows $y
}
set array_top [expr {($rows - 1) * $unit_pitch_y}]
wire m2 $vunit_x [tcl::mathfunc::min {*}$vunit_rows] $vunit_x [expr {$array_top + 1.5}] 0.3

# Levels above the array, bottom up: the dout lines, the hysteresis pair with its two
# dummies, the two steering lines, the switch pairs, the trim lines and the inverters.
set dout_bar_y [expr {$array_top + 2.0}]
set dout_y [expr {$array_top + 2.5}]
set steer_y [expr {$array_top + 3.6}]
set load_sh_y [expr {$steer_y + 1.9}]
set load_vth_y [expr {$steer_y + 2.4}]
set switch_y [expr {$steer_y + 4.4}]
set trim_y [expr {$switch_y + 1.0}]
set inverter_y [expr {$switch_y + 4.4}]

# Mda, Mha, Mhb and Mdb form one strip, its contacts load_sh, load_sh, hysteresis,
# load_vth and load_vth
place steer steer $steer_x $steer_y
set steer_pins {}
foreach j {0 1 2 3 4} {
  lassign [contact steer $j] x contact_y
  rect m1 [expr {$x - 0.13}] [expr {$contact_y - 0.08}] [expr {$x + 0.13}] [expr {$contact_y + 0.75}]
  lappend steer_pins [contact_via [list $x $contact_y] [expr {$contact_y + 0.6}]]
}
set gate_pins {}
foreach k {0 1 2 3} { lappend gate_pins [gate_via [gate steer $k bottom] down] }
track $dout_y [list [lindex $gate_pins 0] [lindex $gate_pins 2]]
track $dout_bar_y [list [lindex $gate_pins 1] [lindex $gate_pins 3]]

# join the hysteresis trunk
lassign [lindex $steer_pins 2] x y
rect m2 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + 0.5}]
rect m3 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.645}]
via 2 $x [expr {$y + 0.5}]
via 3 $x $y
set trunk_top(hysteresis) $y

# place the switch pairs
set load_sh_pins [lrange $steer_pins 0 1]
set load_vth_pins [lrange $steer_pins 3 4]
foreach bit {0 1 2 3 4} {
  place switch$bit switch $switch_x($bit) $switch_y
  lappend load_sh_pins [contact_via [contact switch$bit 0]]
  lappend load_vth_pins [contact_via [contact switch$bit 2]]
  lassign [contact_via [contact switch$bit 1]] x y
  wire m2 $x $y $x [expr {$y - 0.8}]
  rect m3 [expr {$x - 0.145}] [expr {$y - 1.345}] [expr {$x + 0.145}] [expr {$y - 0.655}]
  via 2 $x [expr {$y - 0.8}]
  via 3 $x [expr {$y - 1.2}]
  set trunk_top(bit$bit) [expr {$y - 1.2}]
  set trim_gate($bit) [gate_via [gate switch$bit 0] up]
  set inverse_gate($bit) [gate_via [gate switch$bit 1] up]
}
set load_left [tcl::mathfunc::min {*}[lmap pin $load_sh_pins { lindex $pin 0 }]]
set load_right [tcl::mathfunc::max {*}[lmap pin $load_vth_pins { lindex $pin 0 }]]
track $load_sh_y $load_sh_pins $load_left $load_right
track $load_vth_y $load_vth_pins $load_left $load_right
via 3 $trunk_x(load_vth) $load_vth_y x y
set trunk_top(load_vth) $load_vth_y

# draw the trunks
foreach net [array names trunk_x] {
  wire m4 $trunk_x($net) [tcl::mathfunc::min {*}$trunk_bottom($net)] $trunk_x($net) $trunk_top($net)
}

# An inverter is an nmos with the pmos 1.6 um above it: gates joined in metal1 and taken
# out to the right, drains joined by an M2 strap, sources to the rails.
proc inverter {name x y} {
  place ${name}_n inverter_n $x $y
  place ${name}_p inverter_p $x [expr {$y + 1.6}]
  lassign [gate ${name}_n 0] gate_x gate_n_y
  lassign [gate ${name}_p 0] - gate_p_y
  wire m1 $gate_x $gate_n_y $gate_x $gate_p_y 0.26
  set input_y [expr {($gate_n_y + $gate_p_y) / 2.0}]
  wire m1 $gate_x $input_y [expr {$gate_x + 0.8}] $input_y 0.21
  set input [list [expr {$gate_x + 0.8}] $input_y]
  via 1 {*}$input sq long
  set drain_n [contact_via [contact ${name}_n 0]]
  set drain_p [contact_via [contact ${name}_p 0]]
  lassign $drain_n x1 y1
  lassign $drain_p - y2
  wire m2 $x1 $y1 $x1 $y2
  lassign [contact ${name}_n 1] source_x source_y
  rect m1 [expr {$source_x - 0.13}] [expr {$y - 1.0}] [expr {$source_x + 0.13}] $source_y
  lassign [contact ${name}_p 1] source_x source_y
  rect m1 [expr {$source_x - 0.13}] $source_y [expr {$source_x + 0.13}] [expr {$y + 2.6}]
  list $input [list $x1 $y1] [list $x1 $y2]
}

# place a bit inverter over each pair
foreach bit {0 1 2 3 4} {
  lassign $inverse_gate($bit) x
  lassign [inverter inv$bit [expr {$x + 0.255}] $inverter_y] input output_n
  wire m2 $x [lindex $inverse_gate($bit) 1] $x [lindex $output_n 1]
  set trim_input($bit) $input
}

# route the trim lines
set trim_left [expr {$array_left + 0.3}]
foreach bit {0 1 2 3 4} {
  set y [expr {$trim_y + 0.5 * $bit}]
  track $y [list $trim_gate($bit) $trim_input($bit)] $trim_left
  pin trim$bit [expr {2 + $bit}] m3 $trim_left [expr {$y - 0.1}] [expr {$trim_left + 0.4}] [expr {$y + 0.1}]
}

# add the dout inverter
set dout_x [expr {$array_right - 5.0}]
lassign [inverter invd $dout_x $inverter_y] dout_input dout_bar_n
lassign $dout_bar_n x y
set y [expr {$y - 0.4}]
wire m2 $x [lindex $dout_bar_n 1] $x $y
via 2 $x $y y long
via 3 $x $y long long
wire m3 [lindex [lindex $gate_pins 3] 0] $dout_bar_y $x $dout_bar_y
via 3 $x $dout_bar_y x y
wire m4 $x $dout_bar_y $x $y
set dout_riser_x [lindex $dout_input 0]
via 2 {*}$dout_input long long
via 3 {*}$dout_input long long
wire m3 [lindex [lindex $gate_pins 2] 0] $dout_y $dout_riser_x $dout_y
via 3 $dout_riser_x $dout_y x y

# draw the inverter rails and well
set row_left [expr {$switch_x(0) - 1.5}]
tap p $row_left [expr {$dout_x + 1.0}] [expr {$inverter_y - 1.15}]
rect m1 $vss_left [expr {$inverter_y - 1.3}] $row_left [expr {$inverter_y - 1.0}]
tap n $row_left [expr {$dout_x + 1.0}] [expr {$inverter_y + 2.75}]
rect m1 [expr {$dout_x + 1.0}] [expr {$inverter_y + 2.6}] $vdd_right [expr {$inverter_y + 2.9}]
rect nwell [expr {$row_left - 0.5}] [expr {$inverter_y + 0.88}] [expr {$dout_x + 1.6}] [expr {$inverter_y + 3.25}]

set comparator_y [expr {$inverter_y + 4.0}]
set second_y [expr {$comparator_y + 1.4}]
set jog_y [expr {$second_y + 1.3}]
set load_pitch [expr {[lindex $bbox(load) 3] - [lindex $bbox(load) 1] + 0.35}]
set stack_y [expr {$jog_y + 1.0}]
set load_half [expr {[width load] / 2.0}]
set strap_offset [expr {$load_half + 0.56}]

# draw the comparator's VSS rail
tap p [expr {$array_left + 0.5}] [expr {$array_right - 2.0}] [expr {$comparator_y + 0.15}]
rect m1 $vss_left $comparator_y [expr {$array_left + 0.5}] [expr {$comparator_y + 0.3}]

# place M5 and M6 on a shared source
place second second $centre_x $second_y
lassign [contact second 1] x y
rect m1 [expr {$x - 0.13}] $comparator_y [expr {$x + 0.13}] $y
set stage2_x [lindex [contact second 0] 0]
set mirror_x [lindex [contact second 2] 0]
stack {*}[contact second 0] 4
stack {*}[contact second 2] 4
set stage2_bottom [lindex [contact second 0] 1]
set load_sh_gate [gate_via [gate second 0] up]
set load_vth_gate [gate_via [gate second 1] up]

# Stack M3 (A) and M4 (B) as dummy, A, B, B, A, dummy. A drains on the left and B
# drains on the right.
set strap_sh_x [expr {$centre_x - $load_half + 0.15}]
set strap_vth_x [expr {$centre_x + $load_half - 0.15}]
set roles {dummy a b b a dummy}
foreach role $roles index {0 1 2 3 4 5} {
  set y [expr {$stack_y + $index * $load_pitch}]
  place load$index load $centre_x $y
  lassign [contact load$index 0] left_x contact_y
  lassign [contact load$index 1] right_x
  lassign [gate load$index 0] - gate_y
  switch $role {
    dummy {
      rect m1 [expr {$left_x - 0.13}] [expr {$contact_y - 0.1}] [expr {$right_x + 0.13}] [expr {$gate_y + 0.08}]
      set vss_sides {left right}
    }
    a {
      rect m1 [expr {$left_x - 0.13}] [expr {$contact_y - 0.1}] [expr {$left_x + 0.29}] [expr {$gate_y + 0.08}]
      contact_via [list $left_x $contact_y]
      set vss_sides right
    }
    b {
      rect m1 [expr {$right_x - 0.29}] [expr {$contact_y - 0.1}] [expr {$right_x + 0.13}] [expr {$gate_y + 0.08}]
      contact_via [list $right_x $contact_y]
      set vss_sides left
    }
  }
  foreach side $vss_sides {
    set x [expr {$side eq "left" ? $left_x : $right_x}]
    set strap [expr {$centre_x + ($side eq "left" ? -$strap_offset : $strap_offset)}]
    rect m1 $x [expr {$contact_y - 0.18}] $strap [expr {$contact_y + 0.18}]
  }
}
set stack_top [expr {$stack_y + 5 * $load_pitch}]
foreach side {-1 1} {
  set strap [expr {$centre_x + $side * $strap_offset}]
  wire m1 $strap $comparator_y $strap [expr {$stack_top + 0.2}] 0.3
}

# place the input pair as dummy, A A B B B B A A, dummy
set pair_half [lindex $bbox(pair) 3]
set pair_finger_w [expr {$input_w / double($input_fingers)}]
set pair_y [expr {$stack_top + [lindex $bbox(load) 3] + 0.4 + $pair_half}]
place pair pair $centre_x $pair_y
set tail_top_y [expr {$pair_y + 0.35 * $pair_finger_w}]
set tail_bottom_y [expr {$pair_y - 0.35 * $pair_finger_w}]
set pair_sh_y [expr {$pair_y + 0.125 * $pair_finger_w}]
set pair_vth_y [expr {$pair_y - 0.125 * $pair_finger_w}]
foreach j {0 1 3 5 7 9 10} {
  lassign [contact pair $j] x
  foreach y [list $tail_top_y $tail_bottom_y] { stack $x $y }
}
foreach j {2 8} { lassign [contact pair $j] x; stack $x $pair_sh_y }
foreach j {4 6} { lassign [contact pair $j] x; stack $x $pair_vth_y }
foreach k {0 9} j {0 10} side {-1 1} {
  lassign [gate pair $k] gate_x gate_y
  lassign [contact pair $j] contact_x
  rect m1 [expr {$contact_x + $side * 0.13}] [expr {$gate_y - 0.4}] [expr {($contact_x + $gate_x) / 2.0}] [expr {$gate_y + 0.08}]
}
foreach k {1 2 7 8} { set sh_line_y [lindex [gate_via [gate pair $k] up] 1] }
foreach k {3 4 5 6} { set vth_line_y [lindex [gate_via [gate pair $k bottom] down] 1] }
lassign [gate pair 1] gate_first
lassign [gate pair 8] gate_last
wire m2 $gate_first $sh_line_y $gate_last $sh_line_y 0.29
wire m2 $gate_first $vth_line_y $gate_last $vth_line_y 0.29

# join the loads to the pair on mirrored tracks
lassign [contact pair 2] pair_c2
lassign [contact pair 8] pair_c8
wire m3 $strap_sh_x $pair_sh_y $pair_c8 $pair_sh_y
wire m3 [expr {2 * $centre_x - $pair_c8}] $pair_vth_y $strap_vth_x $pair_vth_y
foreach x [list $strap_sh_x $strap_vth_x] y [list $pair_sh_y $pair_vth_y] {
  wire m2 $x $jog_y $x [expr {$pair_y + 0.5}]
  via 2 $x $y y x
  via 2 $x $jog_y y x
}

# bring the steering lines up from the DAC
set riser_sh_x [expr {$centre_x - 8.5}]
set riser_vth_x [expr {$centre_x + 8.5}]
wire m3 $riser_sh_x $jog_y [lindex $load_sh_gate 0] $jog_y
wire m3 [lindex $load_vth_gate 0] $jog_y $riser_vth_x $jog_y
foreach pin [list $load_sh_gate $load_vth_gate] {
  lassign $pin x y
  wire m2 $x $y $x $jog_y
  via 2 $x $jog_y y x
}
foreach x [list $riser_sh_x $riser_vth_x] y [list $load_sh_y $load_vth_y] {
  via 3 $x $y x y
  via 3 $x $jog_y x y
  wire m4 $x $y $x $jog_y
}

# place the tail source
set tail_x [expr {$centre_x - [width pair] / 2.0 - 0.3 - [width tail] / 2.0 - 1.0}]
place tail tail $tail_x $pair_y
lassign [contact tail 1] x
via 1 $x [expr {$pair_y + 0.8}]
wire m2 $x [expr {$pair_y + 0.8}] $x $tail_top_y
via 2 $x $tail_top_y y x
lassign [contact pair 0] pair_c0
lassign [contact pair 10] pair_c10
wire m3 $x $tail_top_y $pair_c10 $tail_top_y
wire m3 $pair_c0 $tail_bottom_y $pair_c10 $tail_bottom_y
set vbp_pin [gate_via [gate tail 0] down]

# place M7 and M8
set mirror_cell_x [expr {$centre_x + [width pair] / 2.0 + [width mirror] / 2.0 + 1.2}]
place mirror mirror $mirror_cell_x $pair_y
lassign [contact mirror 0] x contact_y
lassign [gate mirror 0] - gate_y
rect m1 [expr {$x - 0.13}] [expr {$gate_y - 0.08}] [expr {$x + 0.13}] [expr {$contact_y - 0.5}]
set m7_drain [list $x $pair_sh_y]
stack {*}$m7_drain
lassign [contact mirror 2] m8_drain_x
via 1 $m8_drain_x [expr {$pair_y + 0.8}]

# route mirror and stage2
set stage2_y [expr {$pair_y + max($pair_half, 1.6) + 0.53}]
wire m4 $mirror_x $stage2_bottom $mirror_x $pair_sh_y
via 3 $mirror_x $pair_sh_y x y
wire m3 $mirror_x $pair_sh_y [lindex $m7_drain 0] $pair_sh_y
wire m4 $stage2_x $stage2_bottom $stage2_x $stage2_y
via 3 $stage2_x $stage2_y x y

# place the Schmitt stage
set schmitt_x [expr {$mirror_cell_x + [width mirror] / 2.0 + 2.5}]
set feedback_x [expr {$schmitt_x + 3.0}]
set schmitt_n_y [expr {$stack_y + 3.0}]
place schmitt_p schmitt_p $schmitt_x $pair_y
place schmitt_n schmitt_n $schmitt_x $schmitt_n_y
place feedback_p feedback_p $feedback_x $pair_y
place feedback_n feedback_n [expr {$feedback_x + 2.5}] $schmitt_n_y

# join its gates to stage2
lassign [gate schmitt_p 0] - gate_p_y
lassign [gate schmitt_n 0] - gate_n_y
wire m1 $schmitt_x $gate_n_y $schmitt_x $gate_p_y
set stage2_pin_x [expr {$schmitt_x - 1.2}]
rect m1 $stage2_pin_x [expr {$gate_p_y - 0.08}] [expr {$schmitt_x - 0.3}] [expr {$gate_p_y + 0.08}]
via 1 $stage2_pin_x $gate_p_y x y
track $stage2_y [list [list $stage2_pin_x $gate_p_y] [list $m8_drain_x [expr {$pair_y + 0.8}]]] $stage2_x

# route dout
set dout_line_y [expr {$pair_y + 1.5}]
lassign [contact schmitt_p 2] x y
set dout_pins [list [contact_via [list $x [expr {$y + 0.25}]]]]
lassign [contact schmitt_n 0] x y
lappend dout_pins [contact_via [list $x $y]]
lappend dout_pins [gate_via [gate feedback_p 0] down]
lappend dout_pins [gate_via [gate feedback_n 0] up]
track $dout_line_y $dout_pins "" [expr {$array_right + 0.2}]
via 3 $dout_riser_x $dout_line_y x y
wire m4 $dout_riser_x $dout_y $dout_riser_x $dout_line_y
pin dout 7 m3 [expr {$array_right - 0.2}] [expr {$dout_line_y - 0.1}] [expr {$array_right + 0.2}] [expr {$dout_line_y + 0.1}]

# route schmitt_p and schmitt_n
foreach stage {p n} direction {1 -1} {
  lassign [contact schmitt_$stage 1] x1 y1
  lassign [contact feedback_$stage 1] x2 y2
  set y [expr {$y2 + $direction * 0.45}]
  rect m1 [expr {$x1 - 0.13}] $y1 [expr {$x1 + 0.13}] [expr {$y + $direction * 0.15}]
  rect m1 [expr {$x2 - 0.13}] $y2 [expr {$x2 + 0.13}] [expr {$y + $direction * 0.15}]
  stack $x1 $y
  stack $x2 $y
  wire m3 $x1 $y $x2 $y
}

# draw the Schmitt stage's VSS rail
set schmitt_rail_y [expr {$schmitt_n_y - 1.3}]
set schmitt_rail_right [expr {$feedback_x + 4.5}]
tap p [expr {$schmitt_x - 1.0}] $schmitt_rail_right $schmitt_rail_y
wire m1 $schmitt_rail_right $comparator_y $schmitt_rail_right [expr {$schmitt_rail_y + 0.15}] 0.3
lassign [contact schmitt_n 2] x y
rect m1 [expr {$x - 0.13}] $schmitt_rail_y [expr {$x + 0.13}] $y
lassign [contact feedback_p 0] x y
rect m1 [expr {$x - 0.6}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
rect m1 [expr {$x - 0.6}] $schmitt_rail_y [expr {$x - 0.34}] [expr {$y + 0.08}]

# draw the VDD rail and well
set vdd_y [expr {$stage2_y + 0.65}]
set well_left [expr {$tail_x - [width tail] / 2.0 - 0.3}]
tap n $well_left [expr {$schmitt_rail_right}] $vdd_y
rect m1 $schmitt_rail_right [expr {$vdd_y - 0.15}] $vdd_right [expr {$vdd_y + 0.15}]
rect nwell [expr {$well_left - 0.5}] [expr {$pair_y - [lindex $bbox(pair) 3] + 0.06}] [expr {$schmitt_rail_right + 0.6}] [expr {$vdd_y + 0.5}]
foreach point [list [contact tail 0] [contact mirror 1] [contact schmitt_p 0]] {
  lassign $point x y
  rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $vdd_y
}
lassign [contact feedback_n 0] x y
rect m1 [expr {$x - 0.6}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
rect m1 [expr {$x - 0.6}] [expr {$y - 0.08}] [expr {$x - 0.34}] $vdd_y

# join the supplies
wire m1 [expr {$vss_left + 0.15}] [expr {-1.45}] [expr {$vss_left + 0.15}] [expr {$comparator_y + 0.3}] 0.3
wire m1 [expr {$vdd_right - 0.15}] [expr {$inverter_y + 2.6}] [expr {$vdd_right - 0.15}] [expr {$vdd_y + 0.15}] 0.3

# label the ports
pin sh 0 m2 [expr {$gate_first - 0.1}] [expr {$sh_line_y - 0.145}] [expr {$gate_first + 0.1}] [expr {$sh_line_y + 0.145}]
pin vth 1 m2 [expr {$gate_first - 0.1}] [expr {$vth_line_y - 0.145}] [expr {$gate_first + 0.1}] [expr {$vth_line_y + 0.145}]
lassign $vbp_pin x y
wire m2 [expr {$array_left + 0.3}] $y $x $y 0.29
pin vbp 8 m2 [expr {$array_left + 0.3}] [expr {$y - 0.145}] [expr {$array_left + 0.7}] [expr {$y + 0.145}]
set y [expr {$array_top + 1.5}]
pin vunit 9 m2 [expr {$vunit_x - 0.15}] [expr {$y - 0.4}] [expr {$vunit_x + 0.15}] $y
pin vhys 10 m2 [expr {$array_left - 1.2}] [expr {$vhys_y - 0.145}] [expr {$array_left - 0.8}] [expr {$vhys_y + 0.145}]
pin vdd 11 m1 [expr {$vdd_right - 0.3}] [expr {$vdd_y - 0.15}] $vdd_right [expr {$vdd_y + 0.15}]
pin vss 12 m1 $vss_left [expr {$comparator_y}] [expr {$vss_left + 0.3}] [expr {$comparator_y + 0.3}]

# write the layout
write_layout $output
