# kosa-pulse CSA layout

# device sizes in um, w summed over fingers
set input_w 30;      set input_l 0.5;    set input_fingers 6
set source_w 9;      set source_l 2;     set source_fingers 2
set cascode_p_w 8;   set cascode_p_l 4;  set cascode_p_fingers 2
set cascode_n_w 8;   set cascode_n_l 2;  set cascode_n_fingers 2
set sink_w 2;        set sink_l 2;       set sink_units 4
set reset_w 0.45;    set reset_l 10;     set reset_fingers 3
set follower_w 4;    set follower_l 0.5
set follower_bias_w 2; set follower_bias_l 2; set follower_bias_units 2
set cap_side 1.77

set top csa
set output build/gds/csa.gds
source layout/draw.tcl

# Each device is drawn by the kit's generator with w per finger. The metal1 strip of a
# contact runs 0.07 um short of each end of the diffusion.
proc mos {cell type w l {fingers 1} {gate_side top} {joined 0} {extra {}}} {
  device $cell $type $w $l $fingers $gate_side $joined $extra
  set ::strip_half($cell) [expr {$w / 2.0 - 0.07}]
}

# The generator's top plate is TopMetal1 at its minimum width.
set plate_half 0.82
set plate_space 1.64

proc top_of {cell} { lindex $::bbox($cell) 3 }
proc bottom_of {cell} { lindex $::bbox($cell) 1 }
proc half_width {cell} { lindex $::bbox($cell) 2 }

# find the end of a contact's metal1 strip
proc strip {instance j end} {
  lassign $::instance($instance) cell
  lassign [contact $instance $j] x y
  list $x [expr {$end eq "top" ? $y + $::strip_half($cell) : $y - $::strip_half($cell)}]
}

# put a via on a contact, 0.2 um in from one end of its strip
proc strip_via {instance j end} {
  lassign [strip $instance $j $end] x y
  contact_via [list $x [expr {$end eq "top" ? $y - 0.2 : $y + 0.2}]]
}

# place a PMOS device with its gate pads on the row's gate line
proc place_on_gate {instance cell x} {
  lassign $::shape($cell) - - - - gate_y
  place $instance $cell $x [expr {$::pmos_gate_y - $gate_y}]
}

# draw the devices
mos input sg13_lv_nmos [expr {$input_w / double($input_fingers)}] $input_l $input_fingers bottom 1
mos source sg13_lv_pmos [expr {$source_w / double($source_fingers)}] $source_l $source_fingers bottom 1
mos cascode_p sg13_lv_pmos [expr {$cascode_p_w / double($cascode_p_fingers)}] $cascode_p_l $cascode_p_fingers bottom 1
mos cascode_n sg13_lv_nmos [expr {$cascode_n_w / double($cascode_n_fingers)}] $cascode_n_l $cascode_n_fingers top 1
mos sink sg13_lv_nmos $sink_w $sink_l $sink_units top 1
# Mf's gate contact covers only the middle of its 10 um, so that the vfb strap stands away from
# the fb strap at the drain end
mos reset sg13_lv_nmos [expr {$reset_w / double($reset_fingers)}] $reset_l 1 top 0 {polycov 20}
mos follower sg13_lv_pmos $follower_w $follower_l 1 bottom
mos follower_bias sg13_lv_pmos $follower_bias_w $follower_bias_l $follower_bias_units bottom 1
capacitor feedback $cap_side
capacitor injection $cap_side

load $top -silent

# Stack Mf as three single-finger devices above the VSS rail, sources on the left. The
# source and drain straps stand clear of the gate heads.
set reset_y 1.2
set reset_pitch 1.3
set reset_cap_gap 1.2
# the DET strap stands clear of Mf's gate heads, whose coupling to DET injects charge as vfb ramps down
set det_strap_offset 1.2
lassign $shape(reset) reset_first reset_pitch_x reset_contact_y reset_gate_x reset_gate_y
set source_x 1.41
set reset_x [expr {$source_x - $reset_first}]
set drain_x [expr {$source_x + $reset_pitch_x}]
set fb_x [expr {$drain_x + 0.26}]
set vfb_x [expr {$reset_x + $reset_gate_x}]
for {set k 0} {$k < $reset_fingers} {incr k} {
  set y [expr {$reset_y + $k * $reset_pitch}]
  place reset$k reset $reset_x $y
  lappend reset_rows $y
}
set reset_bottom [expr {[lindex $reset_rows 0] + $reset_contact_y - 0.08}]
set reset_top [expr {[lindex $reset_rows end] + [top_of reset]}]
set vfb_top [expr {[lindex $reset_rows end] + $reset_gate_y}]
wire m1 $vfb_x [expr {[lindex $reset_rows 0] + $reset_gate_y}] $vfb_x $vfb_top 0.3

# place Cinj and Cf on one bottom plate, their top plates a TopMetal1 space apart
set cap_half [top_of feedback]
set cap_y [expr {$reset_top + $reset_cap_gap + $cap_half}]
set det_y [expr {$cap_y + $cap_half - 0.3}]
set injection_x [expr {$source_x + 0.1 + $cap_half}]
set feedback_x [expr {$injection_x + 2 * $plate_half + $plate_space}]
set det_x [expr {($injection_x + $feedback_x) / 2.0}]
place injection injection $injection_x $cap_y
place feedback feedback $feedback_x $cap_y
rect m5 $injection_x [expr {$cap_y - $cap_half}] $feedback_x [expr {$cap_y + $cap_half}]

# Place M1 in its own ring, its middle gate right above the plates' via stack, so that
# DET is one straight wire.
set ring_margin 0.55
set gate_k [expr {$input_fingers / 2}]
lassign $shape(input) input_first - - input_gate_x
set input_x [expr {$det_x - $input_gate_x - $gate_k * 2 * ($input_gate_x - $input_first)}]
set rail_y [expr {$det_y + 0.6}]
set input_y [expr {$rail_y + 0.5 - [bottom_of input]}]
place input input $input_x $input_y
set ring_left [expr {$input_x - [half_width input] - $ring_margin}]
set ring_right [expr {$input_x + [half_width input] + $ring_margin}]
set ring_top [expr {$input_y + [top_of input] + $ring_margin}]
ring p $ring_left $rail_y $ring_right $ring_top

# route DET from the left edge to the Mf sources, the plates and the input gate
set strap_x [expr {$source_x - $det_strap_offset}]
rect m1 [expr {$strap_x - 0.15}] $reset_bottom [expr {$strap_x + 0.15}] [expr {$det_y + 0.145}]
foreach y $reset_rows {
  rect m1 [expr {$strap_x - 0.15}] [expr {$y + $reset_contact_y - 0.08}] $source_x [expr {$y + $reset_contact_y + 0.08}]
}
via 1 $strap_x $det_y y y
wire m2 0 $det_y $det_x $det_y 0.3
via 2 $det_x $det_y long long
via 3 $det_x $det_y long long
via 4 $det_x $det_y long long
lassign [gate_via [gate input $gate_k bottom] down] x y
wire m2 $x $det_y $x $y

# tie the input sources to the ring
for {set j 0} {$j <= $input_fingers} {incr j 2} {
  lassign [strip input $j top] x y
  rect m1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] $ring_top
}

# place the NMOS row right of the ring, over the row's VSS rail
set source_cell_x [expr {max($input_x, [half_width source] + 1.0)}]
set cascode_p_x [expr {$source_cell_x + [half_width source] + 0.6 + [half_width cascode_p]}]
set cascode_n_x [expr {max($cascode_p_x, $ring_right + 0.65 + [half_width cascode_n])}]
set sink_x [expr {$cascode_n_x + [half_width cascode_n] + 0.6 + [half_width sink]}]
place cascode_n cascode_n $cascode_n_x [expr {$rail_y + 0.6 - [bottom_of cascode_n]}]
place sink sink $sink_x [expr {$rail_y + 0.6 - [bottom_of sink]}]

# stack the channel tracks: fold, out, then the PMOS bias gates
set fold_y [expr {$ring_top + 0.55}]
set out_y [expr {$fold_y + 0.55}]
set bias_y [expr {$out_y + 0.55}]
set pmos_gate_y [expr {$bias_y + 0.65}]

# place the PMOS row with its gates on one line
set follower_bias_x [expr {$cascode_p_x + [half_width cascode_p] + 0.6 + [half_width follower_bias]}]
set well_right [expr {$follower_bias_x + [half_width follower_bias] + 0.3}]
set follower_well_left [expr {$well_right + 1.8}]
set follower_x [expr {$follower_well_left + 0.6 + [half_width follower]}]
set follower_well_right [expr {$follower_x + [half_width follower] + 0.3}]
place_on_gate source source $source_cell_x
place_on_gate cascode_p cascode_p $cascode_p_x
place_on_gate follower_bias follower_bias $follower_bias_x
place_on_gate follower follower $follower_x
set pmos_top 0
foreach name {source cascode_p follower_bias follower} {
  lassign $instance($name) cell - y
  set pmos_top [expr {max($pmos_top, $y + [top_of $cell])}]
}
set vdd_y [expr {$pmos_top + 0.6}]

set vss_x [expr {max($follower_well_right, $sink_x + [half_width sink]) + 0.5}]
set right [expr {$vss_x + 0.45}]

# draw the rails and wells
tap p 0.6 $vss_x 0
tap p $ring_right $vss_x $rail_y
set well_left [expr {$source_cell_x - [half_width source] - 0.3}]
tap n [expr {$well_left + 0.4}] [expr {$well_right - 0.4}] $vdd_y
rect m1 0 -0.15 0.6 0.15
rect m1 0 [expr {$vdd_y - 0.15}] [expr {$well_left + 0.4}] [expr {$vdd_y + 0.15}]
rect nwell $well_left [expr {$pmos_gate_y - 0.25}] $well_right [expr {$vdd_y + 0.45}]
lassign $instance(follower) - - follower_y
set follower_tap_y [expr {$follower_y + [top_of follower] + 0.45}]
tap n [expr {$follower_x - 0.6}] [expr {$follower_x + 0.6}] $follower_tap_y
rect nwell $follower_well_left [expr {$pmos_gate_y - 0.25}] $follower_well_right [expr {$follower_tap_y + 0.45}]
wire m1 $vss_x -0.15 $vss_x [expr {$follower_y + 0.5}] 0.3

# tie the PMOS sources to VDD
foreach {name fingers} [list source $source_fingers follower_bias $follower_bias_units] {
  for {set j 0} {$j <= $fingers} {incr j 2} {
    lassign [strip $name $j top] x y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] $vdd_y
  }
}

# route fold
set pins {}
for {set j 1} {$j <= $input_fingers} {incr j 2} { lappend pins [strip_via input $j top] }
for {set j 1} {$j <= $source_fingers} {incr j 2} { lappend pins [strip_via source $j bottom] }
for {set j 0} {$j <= $cascode_p_fingers} {incr j 2} { lappend pins [strip_via cascode_p $j bottom] }
track $fold_y $pins

# route out to the follower gate and the right edge
set pins {}
for {set j 1} {$j <= $cascode_p_fingers} {incr j 2} { lappend pins [strip_via cascode_p $j bottom] }
for {set j 1} {$j <= $cascode_n_fingers} {incr j 2} { lappend pins [strip_via cascode_n $j top] }
lappend pins [gate_via [gate follower 0] down]
track $out_y $pins "" $right

# route tail under the load cascode and the sink
set tail_y [expr {[lindex [strip cascode_n 0 bottom] 1] + 0.2}]
set pins {}
for {set j 0} {$j <= $cascode_n_fingers} {incr j 2} {
  lappend pins [contact_via [list [lindex [contact cascode_n $j] 0] $tail_y]]
}
lappend pins [contact_via [list [lindex [contact sink 0] 0] $tail_y]]
wire m2 [lindex $pins 0 0] $tail_y [lindex $pins end 0] $tail_y

# drop the last sink unit to the rail
lassign [strip sink $sink_units bottom] x y
rect m1 [expr {$x - 0.13}] $rail_y [expr {$x + 0.13}] [expr {$y + 0.1}]

# route sfo from the follower bias drains to the follower source, its well tap and the edge
set sfo_y [lindex [contact follower_bias 1] 1]
set pins [list [contact_via [contact follower_bias 1]]]
lassign [contact follower 0] x
lappend pins [contact_via [list $x $sfo_y]]
wire m2 [lindex $pins 0 0] $sfo_y $right $sfo_y
lassign [strip follower 0 top] x y
rect m1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] $follower_tap_y

# tie the follower drain to the VSS strap
lassign [contact follower 1] x y
rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] $vss_x [expr {$y + 0.15}]

# route the bias gates
lassign [gate_via [gate source 0] down] x vpsrc_y
wire m2 0 $vpsrc_y $x $vpsrc_y
track $bias_y [list [gate_via [gate cascode_p 0] down]] 0
track $bias_y [list [gate_via [gate follower_bias 0] down]] "" $right
lassign [gate_via [gate cascode_n 1] up] x vcasn_y
wire m2 $x $vcasn_y $right $vcasn_y
lassign [gate_via [gate sink [expr {$sink_units - 1}]] up] x vbn_y
wire m2 $x $vbn_y $right $vbn_y
lassign [gate_via [list $vfb_x $vfb_top] up] x vfb_y
wire m2 $x $vfb_y $right $vfb_y

# run the top plates on TopMetal1, Cinj down to the bottom edge and Cf to the right edge
rect m6 [expr {$injection_x - $plate_half}] -0.15 [expr {$injection_x + $plate_half}] $cap_y
rect m6 $feedback_x [expr {$cap_y - $plate_half}] $right [expr {$cap_y + $plate_half}]

# drop fb from Cf's strap to the Mf drains
rect m1 [expr {$drain_x + 0.11}] $reset_bottom [expr {$drain_x + 0.41}] [expr {$cap_y + 0.145}]
foreach y $reset_rows {
  rect m1 $drain_x [expr {$y + $reset_contact_y - 0.08}] [expr {$drain_x + 0.41}] [expr {$y + $reset_contact_y + 0.08}]
}
stack $fb_x $cap_y 5
rect m5 [expr {$fb_x - 0.31}] [expr {$cap_y - 0.31}] [expr {$fb_x + 0.31}] [expr {$cap_y + 0.31}]
rect via5 [expr {$fb_x - 0.31}] [expr {$cap_y - 0.31}] [expr {$fb_x + 0.31}] [expr {$cap_y + 0.31}]

# label the ports
pin det 0 m2 0 [expr {$det_y - 0.15}] 0.4 [expr {$det_y + 0.15}]
pin inj 1 m6 [expr {$injection_x - $plate_half}] -0.15 [expr {$injection_x + $plate_half}] 0.35
pin out 2 m3 [expr {$right - 0.4}] [expr {$out_y - 0.1}] $right [expr {$out_y + 0.1}]
pin fb 3 m6 [expr {$right - 0.4}] [expr {$cap_y - $plate_half}] $right [expr {$cap_y + $plate_half}]
pin sfo 4 m2 [expr {$right - 0.4}] [expr {$sfo_y - 0.1}] $right [expr {$sfo_y + 0.1}]
pin vpsrc 5 m2 0 [expr {$vpsrc_y - 0.1}] 0.4 [expr {$vpsrc_y + 0.1}]
pin vcasp 6 m3 0 [expr {$bias_y - 0.1}] 0.4 [expr {$bias_y + 0.1}]
pin vcasn 7 m2 [expr {$right - 0.4}] [expr {$vcasn_y - 0.1}] $right [expr {$vcasn_y + 0.1}]
pin vfb 8 m2 [expr {$right - 0.4}] [expr {$vfb_y - 0.1}] $right [expr {$vfb_y + 0.1}]
pin vbn 9 m2 [expr {$right - 0.4}] [expr {$vbn_y - 0.1}] $right [expr {$vbn_y + 0.1}]
pin vbp 10 m3 [expr {$right - 0.4}] [expr {$bias_y - 0.1}] $right [expr {$bias_y + 0.1}]
pin vdd 11 m1 0 [expr {$vdd_y - 0.15}] 0.4 [expr {$vdd_y + 0.15}]
pin vss 12 m1 0 -0.15 0.4 0.15

# write the layout
write_layout $output
