# intank_core from the kit's device generators
load intank_core -silent
box 0 0 0 0
units microns
drc off

# Device sizes
set m1_finger 2.5
set m1_groups {50 50 50 50}
set replica_fingers 2
set tail_finger 5
set tail_groups {56 56}
set tail_switch_groups {50 50 50 50}

# Drain, out and range capacitors over M1, west to east from the vdd stub
set strip_caps {CD 55.33 CZ 21.00 CO 26.50 CS 33.00}
set strip_x 53
foreach {name w} $strip_caps {
  set strip_left($name) $strip_x
  set strip_x [expr {$strip_x + $w + 1.2 + 2}]
}
set strip_end [expr {$strip_x - 2}]
set co_x [expr {$strip_left(CO) + [dict get $strip_caps CO] / 2.0 + 0.6}]

# Helpers
proc rect {layer x1 y1 x2 y2} {
  box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
  paint $layer
}

proc place {name x y args} {
  set cell [magic::gencell_makecell {*}$args]
  box values $x $y $x $y
  getcell $cell child 0 0 parent $x $y
  identify $name
}

proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name FreeSans 0 0 0 0 c $layer
  select area label
  port make
  select clear
}

# Via on 0.4 um pads
proc via {n x y} {
  rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect metal[expr {$n + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y lo hi} {
  for {set n $lo} {$n < $hi} {incr n} { via $n $x $y }
}

# Via field between stacked bars
proc field {n x1 y1 x2 y2} {
  rect metal$n $x1 $y1 $x2 $y2
  rect metal[expr {$n + 1}] $x1 $y1 $x2 $y2
  rect via$n [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# MIM capacitor by plate corner
proc plate_cap {name w x y} {
  set half [expr {$w / 2.0}]
  set cx [expr {$x + $half + 0.6}]
  set cy [expr {$y + $half + 0.6}]
  place $name $cx $cy sg13g2::cap_cmim w $w l $w nx 1 ny 1
  return [dict create x $cx y $cy plate [list $x $y [expr {$x + $w + 1.2}] [expr {$y + $w + 1.2}]] \
    top [list [expr {$cx - $half + 0.2}] [expr {$cy - $half + 0.2}] [expr {$cx + $half - 0.2}] [expr {$cy + $half - 0.2}]]]
}

# TopVia1 row
proc via5_row {x1 y1 x2 y2} {
  rect metal5 $x1 $y1 $x2 $y2
  for {set x [expr {$x1 + 0.6}]} {$x + 0.62 <= $x2 - 0.5} {set x [expr {$x + 1.6}]} {
    rect via5 $x [expr {($y1 + $y2) / 2 - 0.31}] [expr {$x + 0.62}] [expr {($y1 + $y2) / 2 + 0.31}]
  }
}

proc ring {x1 y1 x2 y2} {
  foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.36}] $x1 [expr {$y2 - 0.36}] $x2 $y2 \
      $x1 $y1 [expr {$x1 + 0.36}] $y2 [expr {$x2 - 0.36}] $y1 $x2 $y2] {
    rect psubdiff $a $b $c $d
    rect metal1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
  }
  rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 0.26}]
  rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y2 - 0.26}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
  rect psubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.5}] [expr {$x1 + 0.26}] [expr {$y2 - 0.5}]
  rect psubdiffcont [expr {$x2 - 0.26}] [expr {$y1 + 0.5}] [expr {$x2 - 0.1}] [expr {$y2 - 0.5}]
}

# NMOS row in one ring
# Each device is {name fingers role}, and the row's source bar is tied to the ring where tied is
# set. Roles: dummy (every terminal on the ring), main (source bar below, gate bar and drain bar
# above), replica (diode on its own metal4 line at strap height, source on its own metal3 line
# under the ring) and side (a main device whose drain leaves on its own metal4 line). Neighbours
# sit one missing finger apart, so the finger pitch runs on across every device.
proc mosrow {x0 y0 w l devices {tied 0} {options {}}} {
  set pitch [expr {$l + 0.38}]
  set strap_lo [expr {$y0 + $w / 2.0 - 0.02}]
  set strap_hi [expr {$y0 + $w / 2.0 + 0.27}]
  set ry0 [expr {$y0 - $w / 2.0 - 0.955}]
  set ry1 [expr {$strap_hi + 0.61}]
  set x $x0
  set main {}
  set gates {}
  set lines {}
  set replicas {}
  foreach device $devices {
    lassign $device name nf role
    set xc [expr {$x + $nf / 2.0 * $pitch}]
    place $name $xc $y0 sg13g2::sg13_lv_nmos w $w l $l nf $nf m 1 guard 0 conn_gates 1 botc 0 {*}$options
    set left $x
    set right [expr {$x + $nf * $pitch}]
    set x [expr {$right + $pitch}]
    if {$role eq "dummy"} {
      for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$left + $k * $pitch}]
        rect metal1 [expr {$sx - 0.13}] [expr {$ry0 + 0.1}] [expr {$sx + 0.13}] $y0
      }
      rect metal1 $left [expr {$strap_lo + 0.04}] $right [expr {$ry1 - 0.1}]
      continue
    }
    for {set k 0} {$k <= $nf} {incr k} {
      set sx [expr {$left + $k * $pitch}]
      if {$k % 2} {
        set bottom [expr {$role eq "replica" ? $ry0 - 1.2 : $ry0 - 1.6}]
        rect metal2 [expr {$sx - 0.1}] $bottom [expr {$sx + 0.1}] $y0
        if {$role eq "replica"} { rect via2 [expr {$sx - 0.1}] [expr {$ry0 - 1.15}] [expr {$sx + 0.1}] [expr {$ry0 - 0.95}] }
        continue
      }
      set half [expr {$w / 2.0 - 0.45}]
      rect via2 [expr {$sx - 0.1}] [expr {$y0 - $half}] [expr {$sx + 0.1}] [expr {$y0 + $half}]
      set top [expr {$role eq "main" ? $ry1 + 2.9 : $strap_hi}]
      rect metal3 [expr {$sx - 0.1}] [expr {$y0 - $half - 0.05}] [expr {$sx + 0.1}] $top
    }
    if {$role ne "replica"} { lappend gates $left $right }
    if {$role eq "main"} { lappend main $left $right }
    if {$role in {replica side}} {
      set mid [expr {$role eq "replica" ? $left + $pitch : $left}]
      set pad [expr {$role eq "replica" ? $right : $right - $pitch}]
      rect metal3 [expr {min($left, $mid - 0.2)}] $strap_lo [expr {max($pad, $mid + 0.2)}] $strap_hi
      if {$role eq "replica"} {
        rect via2 [expr {$mid - 0.1}] [expr {$strap_lo + 0.045}] [expr {$mid + 0.1}] [expr {$strap_hi - 0.045}]
        lappend replicas $left $right
      }
      rect via3 [expr {$mid - 0.1}] [expr {$strap_lo + 0.045}] [expr {$mid + 0.1}] [expr {$strap_hi - 0.045}]
      lappend lines $left $right
    }
  }
  set xend [expr {$x - $pitch}]
  set rx0 [expr {$x0 - 0.81}]
  set rx1 [expr {$xend + 0.81}]
  ring $rx0 $ry0 $rx1 $ry1

  set g0 [tcl::mathfunc::min {*}$gates]
  set g1 [tcl::mathfunc::max {*}$gates]
  set m0 [tcl::mathfunc::min {*}$main]
  set m1 [tcl::mathfunc::max {*}$main]
  rect metal2 $g0 [expr {$strap_hi - 0.2}] $g1 [expr {$ry1 + 1.3}]
  rect metal2 $g0 [expr {$ry1 + 0.3}] $g1 [expr {$ry1 + 1.3}]
  field 2 $rx0 [expr {$ry0 - 3.2}] $rx1 [expr {$ry0 - 1.6}]
  if {$tied} {
    rect metal1 $rx0 [expr {$ry0 - 3.2}] $rx1 [expr {$ry0 + 0.3}]
    rect via1 [expr {$rx0 + 0.1}] [expr {$ry0 - 3.1}] [expr {$rx1 - 0.1}] [expr {$ry0 - 1.7}]
  }
  rect metal3 [expr {$m0 - 0.1}] [expr {$ry1 + 1.9}] [expr {$m1 + 0.1}] [expr {$ry1 + 3.5}]
  if {$lines ne ""} {
    rect metal4 [expr {[tcl::mathfunc::min {*}$lines] - 0.2}] $strap_lo [expr {[tcl::mathfunc::max {*}$lines] + 0.2}] $strap_hi
  }
  if {$replicas ne ""} {
    rect metal3 [expr {[tcl::mathfunc::min {*}$replicas] - 0.1}] [expr {$ry0 - 1.2}] [expr {[tcl::mathfunc::max {*}$replicas] + 0.1}] [expr {$ry0 - 0.8}]
  }
  return [dict create x0 $rx0 x1 $rx1 y0 $ry0 y1 $ry1 strap [expr {($strap_lo + $strap_hi) / 2}] \
    source [list [expr {$ry0 - 3.2}] [expr {$ry0 - 1.6}]] line [list [expr {$ry0 - 1.2}] [expr {$ry0 - 0.8}]] \
    gate [list $g0 $g1 [expr {$ry1 + 0.3}] [expr {$ry1 + 1.3}]] \
    drain [list $m0 $m1 [expr {$ry1 + 1.9}] [expr {$ry1 + 3.5}]]]
}

# M1 with its replica at both ends
set row_x 24
set m1_y 154
set m1_devices [list {M1DL 2 dummy} [list MRL $replica_fingers replica]]
foreach fingers $m1_groups { lappend m1_devices [list M1 $fingers main] }
lappend m1_devices [list MRR $replica_fingers replica] {M1DR 2 dummy}
set m1 [mosrow $row_x $m1_y $m1_finger 0.13 $m1_devices]

# Tail switch and source
set st_devices {{STDL 2 dummy}}
foreach fingers $tail_switch_groups { lappend st_devices [list ST $fingers main] }
lappend st_devices {STDR 2 dummy}
set st [mosrow $row_x [expr {$m1_y - 13.5}] $tail_finger 0.13 $st_devices 1]
set mt_devices {{MTDL 2 dummy}}
foreach fingers $tail_groups { lappend mt_devices [list MT $fingers main] }
lappend mt_devices {MM 1 side} {MTDR 2 dummy}
# The generator's strips at l = 0.5 end 0.15 um under the gate strap (M2.b), so they are shortened.
set mt [mosrow $row_x [expr {$m1_y - 28}] $tail_finger 0.5 $mt_devices 1 {viasrc 90 viadrn 90}]

# Metal1 spine joining rings
set spine [expr {max([dict get $m1 x1], [dict get $st x1], [dict get $mt x1]) + 0.5}]
foreach row [list $m1 $st $mt] {
  dict with row { rect metal1 [expr {$x1 - 0.3}] $y0 [expr {$spine + 1}] [expr {$y0 + 0.36}] }
}
rect metal1 $spine [dict get $mt y0] [expr {$spine + 1}] [dict get $m1 y1]

# Transformer pins on the west edge
set edge 0
dict with m1 {
  pin source metal3 $edge [lindex $source 0] $x1 [lindex $source 1]
  rect metal2 $edge [lindex $source 0] $x1 [lindex $source 1]
  pin gate metal2 $edge [lindex $gate 2] [lindex $gate 1] [lindex $gate 3]
  pin drain metal3 $edge [lindex $drain 2] [lindex $drain 1] [lindex $drain 3]
}
set tail_x [expr {$edge + 2}]
foreach row [list $st $mt] {
  dict with row {
    rect metal3 $tail_x [lindex $drain 2] [lindex $drain 1] [lindex $drain 3]
    field 3 $tail_x [lindex $drain 2] [expr {$tail_x + 3}] [lindex $drain 3]
  }
}
pin tail metal4 $tail_x [lindex [dict get $mt drain] 2] [expr {$tail_x + 3}] [lindex [dict get $st drain] 3]

dict with m1 {
  rect metal4 [expr {$x1 - 4}] [expr {$strap - 0.145}] [expr {$x1 + 4}] [expr {$strap + 0.145}]
  rect metal3 [expr {$x1 - 4}] [lindex $line 0] [expr {$x1 + 4}] [lindex $line 1]
  pin vss metal1 $x0 $y0 [expr {$x0 + 0.36}] [expr {$y0 + 0.36}]
}
dict with st {
  rect metal2 [lindex $gate 0] [lindex $gate 2] [expr {$x1 + 4}] [lindex $gate 3]
}
dict with mt {
  rect metal2 [lindex $gate 0] [lindex $gate 2] [expr {$x1 + 4}] [lindex $gate 3]
  rect metal4 [expr {$x1 - 4}] [expr {$strap - 0.145}] [expr {$x1 + 4}] [expr {$strap + 0.145}]
}


# Source and tail at T1's pins: C2 and the tail bypass west and south of the tail rows, their
# bottom plates on the rows' source bars, which are stacked up to Metal5
set sw_top [expr {[lindex [dict get $mt source] 0] - 3}]
set c2_w 44.70
set c2 [plate_cap C2 $c2_w 2 [expr {$sw_top - $c2_w - 1.2}]]
set cb_x [expr {2 + $c2_w + 1.2 + 2.85}]
set cb1 [plate_cap CB1 57.7 $cb_x [expr {$sw_top - 58.9}]]
set cb2 [plate_cap CB2 57.7 $cb_x [expr {$sw_top - 2 * 58.9 - 2}]]
foreach row [list $st $mt] {
  dict with row {
    field 3 $x0 [lindex $source 0] $x1 [lindex $source 1]
    field 4 $x0 [lindex $source 0] $x1 [lindex $source 1]
    rect metal5 $x1 [lindex $source 0] [expr {$co_x + 14}] [lindex $source 1]
  }
}
set mt_source [dict get $mt source]
set st_source [dict get $st source]
rect metal5 110 [lindex $mt_source 0] 125 [lindex $st_source 1]

# C2's own source pin
# T1's source terminal meets C2 and M1 apart, each through its own strap.
set source_y [dict get $m1 source]
set tank_y [expr {[lindex $source_y 0] - 1.2}]
rect metal6 8 [expr {[lindex [dict get $c2 top] 3] - 1}] 20 $tank_y
rect metal6 0 [expr {$tank_y - 6}] 20 $tank_y
pin source_tank metal6 0 [expr {$tank_y - 6}] 1.8 $tank_y

# Tail bypass top plates
set mt_drain [dict get $mt drain]
set cb_strap [expr {[dict get $cb1 x] - 15}]
rect metal6 $cb_strap [lindex [dict get $cb2 top] 1] [expr {$cb_strap + 30}] [lindex $mt_drain 3]
field 3 $cb_strap [lindex $mt_drain 2] [expr {$cb_strap + 30}] [lindex $mt_drain 3]
field 4 $cb_strap [lindex $mt_drain 2] [expr {$cb_strap + 30}] [lindex $mt_drain 3]
via5_row $cb_strap [lindex $mt_drain 2] [expr {$cb_strap + 30}] [lindex $mt_drain 3]

# Bottom plates to the source bars
rect metal5 [expr {[dict get $c2 x] - 7}] [lindex [dict get $c2 plate] 3] [expr {[dict get $c2 x] + 7}] [lindex $mt_source 1]
set cb_tie [expr {[lindex [dict get $cb1 plate] 2] - 10}]
rect metal5 $cb_tie [lindex [dict get $cb1 plate] 3] [expr {$cb_tie + 9}] [lindex $mt_source 1]
rect metal5 $cb_tie [lindex [dict get $cb2 plate] 3] [expr {$cb_tie + 9}] [lindex [dict get $cb1 plate] 1]

# Tail rows' vss return
set return_x0 [expr {$co_x - 14}]
set return_x1 [expr {$co_x + 14}]
set return_y0 [lindex $mt_source 0]
set return_y1 [lindex $st_source 1]
rect metal5 $return_x0 $return_y0 $return_x1 $return_y1
rect metal6 $return_x0 $return_y0 $return_x1 $return_y1
for {set y [expr {$return_y0 + 0.6}]} {$y + 0.62 < $return_y1 - 0.5} {set y [expr {$y + 1.6}]} {
  via5_row $return_x0 $y $return_x1 [expr {$y + 0.62}]
}
rect via6 [expr {$return_x0 + 1}] [expr {$return_y0 + 1}] [expr {$return_x1 - 1}] [expr {$return_y1 - 1}]
set return_top [expr {[lindex [dict get $m1 drain] 3] + 2.2 + [dict get $strip_caps CO] + 1.2 + 2}]
# The island stops 2.5 um under the gb strap on TopMetal2
set return_end [expr {[lindex [dict get $m1 drain] 3] + 2.2 + 55.33 + 1.2 + 4 - 10}]
rect metal7 $return_x0 $return_y0 $return_x1 $return_end
rect metal6 [expr {$return_x0 + 3}] $return_top [expr {$return_x1 - 3}] $return_end
rect via6 [expr {$return_x0 + 4}] [expr {$return_top + 1}] [expr {$return_x1 - 4}] [expr {$return_end - 1}]
for {set y [expr {$return_top + 0.6}]} {$y + 0.62 < $return_end - 0.5} {set y [expr {$y + 1.6}]} {
  via5_row [expr {$return_x0 + 3}] $y [expr {$return_x1 - 3}] [expr {$y + 0.62}]
}
# Channel tracks on metal4
set channel_x 150
# The channel starts 4.5 um over the heads of the row's 60 um resistors
set channel_y 89
# bias_en runs between vref and vddl, both static. Beside en it took up en's edge behind its
# 500 ohm pin source, 39 mV over vddl at the bias inverter's gate.
set tracks {n0 0.4 n1 0.6 n2 1.0 n3 2.0 m0 0.4 m1 0.4 m2 0.4 m3 0.4 m4 0.4
  vss 1.0 vdd 1.0 gate 2.0 gb 1.0 source 2.0 tail 2.0 vref 0.4 bias_en 0.4
  vddl 0.4 en 0.4 range 0.4 coarse0 0.4 coarse1 0.4 coarse2 0.4 coarse3 0.4
  fine0 0.4 fine1 0.4 fine2 0.4 fine3 0.4 fine4 0.4
  coarse0_drive 0.4 coarse1_drive 0.4 coarse2_drive 0.4 coarse3_drive 0.4
  fine0_drive 0.4 fine1_drive 0.4 fine2_drive 0.4 fine3_drive 0.4 fine4_drive 0.4
  range_drive 0.4 bias_en_drive 0.4 en_drive 0.4 ceiling 0.4
  enbo 0.4 hg 0.4 enb 0.4 floor 0.4 bias_floor 0.4
  rin 0.4 refswitch 0.4 rep 0.4 rs 0.4 refsupply 0.4 sense 0.4 nbias 0.4 common 0.4 mirror 0.4
  nco 0.4 rm1 0.4 rm2 0.4 rm3 0.4 rt1 0.4}
set y $channel_y
foreach {net width} $tracks {
  set track($net) [expr {$y + $width / 2}]
  set track_width($net) $width
  set track_span($net) {}
  set y [expr {$y + $width + 0.4}]
}
set channel_top $y

proc riser {net x y} {
  global track track_span
  rect metal3 [expr {$x - 0.15}] [expr {min($y, $track($net))}] [expr {$x + 0.15}] [expr {max($y, $track($net))}]
  via 3 $x $track($net)
  lappend track_span($net) $x
}

# Plate drop to a track
proc drop {net x y} {
  global track track_span
  rect metal5 [expr {$x - 0.4}] [expr {min($y, $track($net))}] [expr {$x + 0.4}] [expr {max($y, $track($net))}]
  via 4 $x $track($net)
  lappend track_span($net) $x
}

# Lanes from the rows
set lane_x [expr {$spine + 5}]
proc lane {net x y0 y1} {
  global lane_x
  set y [expr {($y0 + $y1) / 2}]
  rect metal2 $x $y0 [expr {$lane_x + 0.2}] $y1
  via 2 $lane_x $y
  riser $net $lane_x $y
  set lane_x [expr {$lane_x + 0.8}]
}
dict with m1 {
  lane source $x1 {*}$source
  lane gate [lindex $gate 1] [lindex $gate 2] [lindex $gate 3]
  stack [expr {$x1 + 3.8}] $strap 2 4
  lane rep [expr {$x1 + 3.6}] [expr {$strap - 0.2}] [expr {$strap + 0.2}]
  via 2 [expr {$x1 + 3.8}] [expr {[lindex $line 0] + 0.2}]
  lane rs [expr {$x1 + 3.6}] {*}$line
}
dict with st {
  lane range_drive [expr {$x1 + 3}] [lindex $gate 2] [lindex $gate 3]
  field 2 [expr {[lindex $drain 1] - 2}] [lindex $drain 2] [lindex $drain 1] [lindex $drain 3]
  lane tail [expr {[lindex $drain 1] - 2}] [lindex $drain 2] [lindex $drain 3]
}
via 1 [expr {$spine + 0.5}] [expr {[dict get $st y0] - 2.5}]
lane vss [expr {$spine + 0.3}] [expr {[dict get $st y0] - 2.7}] [expr {[dict get $st y0] - 2.3}]
dict with mt {
  lane nbias [expr {$x1 + 3}] [lindex $gate 2] [lindex $gate 3]
  stack [expr {$x1 + 3.8}] $strap 2 4
  lane sense [expr {$x1 + 3.6}] [expr {$strap - 0.2}] [expr {$strap + 0.2}]
}

# Standalone device in a ring
set cursor $channel_x
set device_y 30
proc mos {name model w l nf d g s b {gap 3.0}} {
  global cursor device_y
  set pitch [expr {$l + 0.38}]
  set half [expr {$nf / 2.0 * $pitch}]
  set rx [expr {$half + 0.66 + ($model eq "sg13_lv_pmos" ? 0.31 : 0)}]
  set x [expr {$cursor + 1.5 + $rx}]
  set y $device_y
  set options [expr {$l > 0.13 ? {viasrc 50 viadrn 50} : {}}]
  place $name $x $y sg13g2::$model w $w l $l nf $nf m 1 guard 1 conn_gates 1 {*}$options
  set ry [expr {$w / 2.0 + 0.74}]
  set v [expr {max($w / 2.0 - ($l > 0.13 ? 0.4 : 0.21), 0.1)}]
  set drains {}
  set sources {}
  for {set k 0} {$k <= $nf} {incr k} {
    set sx [expr {$x - $half + $k * $pitch}]
    rect via2 [expr {$sx - 0.1}] [expr {$y - $v}] [expr {$sx + 0.1}] [expr {$y + $v}]
    rect metal2 [expr {$sx - 0.1}] [expr {$y - $v - 0.05}] [expr {$sx + 0.1}] [expr {$y + $v + 0.05}]
    # A single finger's strips are too small for Metal2's minimum area, so they grow outward.
    if {$nf == 1 && $w < 1.5} {
      set out [expr {$k ? $sx + 0.35 : $sx - 0.35}]
      rect metal2 [expr {min($sx - 0.1, $out)}] [expr {$y - $v - 0.05}] [expr {max($sx + 0.1, $out)}] [expr {$y + $v + 0.05}]
    }
    if {$k % 2} {
      rect metal3 [expr {$sx - 0.1}] [expr {$y - $ry - 0.8}] [expr {$sx + 0.1}] [expr {$y + $v + 0.05}]
      lappend sources $sx
    } else {
      rect metal3 [expr {$sx - 0.1}] [expr {$y - $v - 0.05}] [expr {$sx + 0.1}] [expr {$y + $ry + 0.8}]
      lappend drains $sx
    }
  }
  set dx [expr {($x - $half + [lindex $drains end]) / 2}]
  rect metal3 [expr {$x - $half - 0.1}] [expr {$y + $ry + 0.4}] [expr {[lindex $drains end] + 0.1}] [expr {$y + $ry + 0.8}]
  riser $d [lindex $drains 0] [expr {$y + $ry + 0.6}]
  set west [expr {$x - $rx - 1.2}]
  rect metal3 $west [expr {$y - $ry - 0.8}] [expr {[lindex $sources end] + 0.1}] [expr {$y - $ry - 0.4}]
  riser $s $west [expr {$y - $ry - 0.6}]
  set gy [expr {$w / 2.0 + 0.22}]
  set east [expr {$x + $rx + 0.6}]
  rect metal2 $x [expr {$y + $gy - 0.1}] $east [expr {$y + $gy + 0.1}]
  via 2 $east [expr {$y + $gy}]
  riser $g $east [expr {$y + $gy}]
  if {$nf == 1} { rect metal2 $x [expr {$y - $gy - 0.1}] [expr {$x + 0.6}] [expr {$y - $gy + 0.1}] }
  set corner [expr {$x - $half - 0.66}]
  set bottom [expr {$y - $ry + 0.1}]
  rect metal1 [expr {$corner - 0.3}] [expr {$bottom - 0.1}] [expr {$corner + 0.23}] [expr {$bottom + 0.3}]
  via 1 [expr {$corner - 0.1}] [expr {$bottom + 0.1}]
  via 2 [expr {$corner - 0.1}] [expr {$bottom + 0.1}]
  riser $b [expr {$corner - 0.1}] [expr {$bottom + 0.1}]
  set cursor [expr {$east + $gap}]
}

# Resistor along y, bar 0
proc res {name kind w l a b {bulk vss}} {
  global cursor device_y
  set rx [expr {$w / 2.0 + 0.71}]
  set ry [expr {$l / 2.0 + 1.14}]
  set x [expr {$cursor + 1.5 + $rx}]
  set y [expr {$device_y + $ry - 8}]
  place $name $x $y sg13g2::$kind w $w l $l bar 0
  set head [expr {$l / 2.0 + 0.24}]
  via 2 $x [expr {$y + $head}]
  riser $a $x [expr {$y + $head}]
  via 2 $x [expr {$y - $head}]
  set west [expr {$x - $rx - 0.8}]
  rect metal3 $west [expr {$y - $head - 0.2}] $x [expr {$y - $head + 0.2}]
  riser $b $west [expr {$y - $head}]
  set corner [expr {$x + $rx - 0.2}]
  rect metal1 [expr {$corner - 0.25}] [expr {$y + $ry - 0.35}] [expr {$corner + 0.45}] [expr {$y + $ry + 0.2}]
  via 1 [expr {$corner + 0.25}] [expr {$y + $ry}]
  via 2 [expr {$corner + 0.25}] [expr {$y + $ry}]
  riser $bulk [expr {$corner + 0.25}] [expr {$y + $ry}]
  set cursor [expr {$corner + 0.9 + 1.5}]
}

# Two resistors along y side by side, joined at their lower heads
proc pair {name kind w l a b {bulk vss}} {
  global cursor device_y
  set rx [expr {$w / 2.0 + 0.71}]
  set ry [expr {$l / 2.0 + 1.14}]
  set y [expr {$device_y + $ry - 8}]
  set head [expr {$l / 2.0 + 0.24}]
  set first [expr {$cursor + 1.5 + $rx}]
  set second [expr {$first + 2 * $rx + 3.7}]
  foreach part {A B} x [list $first $second] net [list $a $b] {
    place $name$part $x $y sg13g2::$kind w $w l $l bar 0
    via 2 $x [expr {$y + $head}]
    riser $net $x [expr {$y + $head}]
    via 2 $x [expr {$y - $head}]
    set corner [expr {$x + $rx - 0.2}]
    rect metal1 [expr {$corner - 0.25}] [expr {$y + $ry - 0.35}] [expr {$corner + 0.45}] [expr {$y + $ry + 0.2}]
    via 1 [expr {$corner + 0.25}] [expr {$y + $ry}]
    via 2 [expr {$corner + 0.25}] [expr {$y + $ry}]
    riser $bulk [expr {$corner + 0.25}] [expr {$y + $ry}]
  }
  rect metal3 [expr {$first - 0.2}] [expr {$y - $head - 0.2}] [expr {$second + 0.2}] [expr {$y - $head + 0.2}]
  set cursor [expr {$second + $rx - 0.2 + 0.9 + 1.5}]
}

# Input divider of a control pin
proc divider {net series {shunt 1}} {
  res ${net}_series rhigh 0.5 $series $net ${net}_drive
  if {$shunt} { pair ${net}_shunt rhigh 0.5 60 ${net}_drive vss }
}

# Capacitor over the channel
proc cap {name w top bottom x} {
  global cap_y
  set y [expr {$cap_y + $w / 2.0 + 0.6}]
  place $name $x $y sg13g2::cap_cmim w $w l $w nx 1 ny 1
  set plate [expr {$w / 2.0 + 0.6}]
  set tab [expr {$x - $plate - 1.6}]
  rect metal6 [expr {$tab - 0.82}] [expr {$y - 0.82}] [expr {$x - $w / 2.0 + 1.0}] [expr {$y + 0.82}]
  rect metal5 [expr {$tab - 0.6}] [expr {$y - 0.6}] [expr {$tab + 0.6}] [expr {$y + 0.6}]
  rect via5 [expr {$tab - 0.31}] [expr {$y - 0.31}] [expr {$tab + 0.31}] [expr {$y + 0.31}]
  drop $top $tab $y
  drop $bottom $x [expr {$y - $plate}]
}

# Hold switches and banks first, nearest M1's gate
mos MH sg13_lv_nmos 5 0.13 24 gate enbo gb vss
mos MHP sg13_lv_pmos 5 0.13 16 gate hg gb gb

# Bank switches and off-node bias
set coarse_x $cursor
# Each bank's gate drop comes down at its first x, so the first divider stands 4 um clear of it.
# Its west riser ran under the drop and put 1 to 1.6 fF of the tank on that bit's drive.
set cursor [expr {$cursor + 4}]
foreach bit {0 1 2 3} fingers {8 16 32 64} {
  divider coarse$bit 2
  mos S$bit sg13_lv_nmos 2.475 0.13 $fingers n$bit coarse${bit}_drive vss vss
  res R$bit rhigh 0.5 60 n$bit vdd
}
set fine_x $cursor
set cursor [expr {$cursor + 4}]
foreach bit {0 1 2 3 4} fingers {2 4 8 16 32} {
  divider fine$bit 2
  mos T$bit sg13_lv_nmos 1.34 0.13 $fingers m$bit fine${bit}_drive vss vss
  res Q$bit rhigh 0.5 60 m$bit vdd
}
# Gate bias and oscillator control
divider bias_en 1
mos MIPB sg13_lv_pmos 2 0.13 1 enb bias_en_drive vddl vddl
mos MINB sg13_lv_nmos 1 0.13 1 enb bias_en_drive bias_floor vss
res RB1 rhigh 0.5 45 vddl bias_floor
res RB2 rhigh 0.5 1 bias_floor vss
mos SR sg13_lv_pmos 2 0.13 2 rin enb vref vref
mos SM sg13_lv_pmos 5 0.13 4 refswitch enb vref vref
divider range 1
mos SN sg13_lv_pmos 5 0.13 4 refsupply range_drive refswitch vref
mos SL sg13_lv_nmos 5 0.13 2 rs range_drive vss vss
mos PR sg13_lv_nmos 1 0.13 1 rep enb vss vss
mos PM sg13_lv_nmos 1 0.13 1 nbias enb vss vss
mos PN sg13_lv_nmos 1 0.13 1 nbias range_drive vss vss
mos MA sg13_lv_pmos 4 2 1 mirror sense common refsupply
mos MB sg13_lv_pmos 4 2 1 nbias rs common refsupply
mos MC sg13_lv_nmos 1 2 1 mirror mirror vss vss
mos MD sg13_lv_nmos 1 2 1 nbias mirror vss vss
res RR rppd 1 34 rin rep
res RL rppd 1 14 rs vss
res RF rhigh 0.5 4.4 rep gb
# RM and RT are drawn as equal segments in series to keep the row low
res RMA rppd 1 37.5 refsupply rm1
res RMB rppd 1 37.5 rm1 rm2
res RMC rppd 1 37.5 rm2 rm3
res RMD rppd 1 37.5 rm3 sense
res RTA rhigh 0.5 55 refsupply rt1
res RTB rhigh 0.5 55 rt1 common
divider en 1 0
mos MIPO sg13_lv_pmos 2 0.13 1 enbo en_drive ceiling ceiling
mos MINO sg13_lv_nmos 4 0.13 2 enbo en_drive floor vss
res RE0 rhigh 0.5 1 vddl ceiling
res RE1 rhigh 0.5 45 ceiling floor
res RE2 rhigh 0.5 1 floor vss
res RH1 rhigh 0.5 6.2 en_drive hg
res RH2 rhigh 0.5 30 hg vss
mos SC sg13_lv_nmos 5 0.13 40 nco range_drive vss vss
res RC rhigh 0.5 60 nco vdd

set channel_end [expr {$cursor + 2}]

# Capacitors over the channel
set cap_y [expr {$channel_top + 2}]
set x [expr {$strip_end + 2}]
foreach {name w top bottom} {CG 14.10 gate vss CE 36.46 enbo vss CL 57.7 floor vss CF1 57.7 gb vss CF2 57.7 gb vss} {
  set x [expr {$x + $w / 2.0 + 0.6 + 2.6}]
  # CE leaves room for the vdd drop in the gap west of it, and the gb filter sits under the gb array
  if {$name eq "CE"} { set x [expr {$x + 4.5}] }
  if {$name eq "CF1"} { set x [expr {max($x, 5 * 75.2 + 31)}] }
  cap $name $w $top $bottom $x
  set cap_x($name) $x
  set x [expr {$x + $w / 2.0 + 0.6 + 1.2}]
}
set channel_end [expr {max($channel_end, $x)}]

# Bank row with edge dummies
proc bank {prefix net w x y0 counts} {
  set plate [expr {$w / 2.0 + 0.6}]
  set pitch [expr {$w + 2.2}]
  set y [expr {$y0 + $plate}]
  set stub [expr {max($w / 2.0 - 0.2, 0.82)}]
  set bar [expr {$y + $plate + 1.6}]
  set gate_x [expr {$x + 0.82}]
  set x [expr {$gate_x + 2.5 + $plate}]
  set units {dummy}
  set bit 0
  foreach count $counts {
    for {set k 0} {$k < $count} {incr k} { lappend units $bit }
    incr bit
  }
  lappend units dummy
  set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w nx 1 ny 1]
  # The generator draws the 1.43 um fine unit without a Vmim, which MIM.h requires, so mimcc is
  # painted over that cell's whole MIM.
  if {$w < 2} {
    load $cell
    box values [expr {-$w / 2.0}] [expr {-$w / 2.0}] [expr {$w / 2.0}] [expr {$w / 2.0}]
    paint mimcc
    load intank_core
  }
  set previous {}
  set index 0
  foreach unit $units {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    if {$unit eq "dummy"} {
      identify ${prefix}D$index
      set pad [expr {$y0 - 1.4}]
      rect metal5 [expr {$x - 0.6}] [expr {$pad - 0.6}] [expr {$x + 0.6}] $y0
      rect metal6 [expr {$x - 0.82}] [expr {$pad - 0.82}] [expr {$x + 0.82}] $y
      rect via5 [expr {$x - 0.31}] [expr {$pad - 0.31}] [expr {$x + 0.31}] [expr {$pad + 0.31}]
      drop vss $x [expr {$y + $plate}]
    } else {
      identify ${prefix}$unit$index
      rect metal6 [expr {$x - $stub}] $y [expr {$x + $stub}] [expr {$bar + 1.64}]
      if {$unit eq $previous} {
        rect metal5 [expr {$x - $pitch + $plate}] [expr {$y - $plate}] [expr {$x - $plate}] [expr {$y + $plate}]
      } else {
        drop $net$unit $x [expr {$y + $plate}]
      }
      set last [expr {$x + $stub}]
    }
    set previous $unit
    incr index
    set x [expr {$x + $pitch}]
  }
  rect metal6 [expr {$gate_x - 0.82}] $bar $last [expr {$bar + 1.64}]
  set pad [expr {$bar + 0.82}]
  rect metal5 [expr {$gate_x - 0.6}] [expr {$pad - 0.6}] [expr {$gate_x + 0.6}] [expr {$pad + 0.6}]
  rect via5 [expr {$gate_x - 0.31}] [expr {$pad - 0.31}] [expr {$gate_x + 0.31}] [expr {$pad + 0.31}]
  drop gate $gate_x $pad
  return [expr {$x - $pitch + $plate}]
}

# Bank units under the switches
set bank_y 4
set coarse_end [bank UC n 6.25 $coarse_x $bank_y {1 2 4 8}]
bank UF m 2.2 [expr {max($fine_x, $coarse_end + 3)}] $bank_y {1 2 4 8 16}

# Decoupling above the capacitor row
set decap_pitch 75.2
# The arrays clear CD, which stands over M1's drain bar
set decap_y [expr {max($cap_y + 69.3, [lindex [dict get $m1 drain] 3] + 2.2 + 55.33 + 1.2 + 4)}]
set decap_cell [magic::gencell_makecell sg13g2::cap_cmim w 73 l 73 nx 1 ny 1]
proc decap {name count column0 columns} {
  global decap_cell decap_pitch decap_y
  for {set k 0} {$k < $count} {incr k} {
    set x [expr {($column0 + $k % $columns + 0.5) * $decap_pitch}]
    set y [expr {$decap_y + ($k / $columns + 0.5) * $decap_pitch}]
    box values $x $y $x $y
    getcell $decap_cell child 0 0 parent $x $y
    identify $name$k
  }
  # Plates join over whole rows and the filled part of the last. Metal over an empty place would
  # need slits (Slt.c).
  set rows [expr {$count / $columns}]
  set rest [expr {$count % $columns}]
  set x0 [expr {$column0 * $decap_pitch}]
  set x1 [expr {($column0 + $columns) * $decap_pitch}]
  set y1 [expr {$decap_y + $rows * $decap_pitch}]
  rect metal5 $x0 [expr {$decap_y + 0.5}] $x1 [expr {$y1 - 0.5}]
  rect metal6 [expr {$x0 + 1.3}] [expr {$decap_y + 1.3}] [expr {$x1 - 1.3}] [expr {$y1 - 1.3}]
  if {$rest} {
    set x2 [expr {$x0 + $rest * $decap_pitch}]
    rect metal5 $x0 [expr {$y1 - 0.5}] $x2 [expr {$y1 + $decap_pitch - 0.5}]
    rect metal6 [expr {$x0 + 1.3}] [expr {$y1 - 1.3}] [expr {$x2 - 1.3}] [expr {$y1 + $decap_pitch - 1.3}]
  }
}
decap CV 14 0 5
decap CGB 11 5 4
set sheet [expr {$decap_y + 0.5}]
drop vss [expr {$strip_end + 1.4}] $sheet

# Drain, vdd and out pins
# CD and CZ sit over M1's drain bar, which is stacked up to TopMetal1, with CO and CS beside them
# and the vdd decoupling above, so the drain tank closes here.
set strip_y [expr {[lindex [dict get $m1 drain] 3] + 2.2}]
dict with m1 {
  set d0 [lindex $drain 0]
  set d1 [lindex $drain 1]
  set dy0 [lindex $drain 2]
  set dy1 [lindex $drain 3]
}
field 3 0 $dy0 $d1 $dy1
field 4 $d0 $dy0 $d1 $dy1
foreach {name w} $strip_caps {
  set [string tolower $name] [plate_cap $name $w $strip_left($name) $strip_y]
}

# Drain stubs to CD and CZ
set landing_x0 [expr {[dict get $cd x] - 14}]
set landing_x1 [expr {[dict get $cz x] + 9}]
rect metal6 $landing_x0 [expr {$dy0 - 0.1}] $landing_x1 [expr {$dy1 + 0.1}]
via5_row $landing_x0 $dy0 [expr {$d1 - 0.2}] $dy1
rect metal5 $d0 $dy0 $d1 $dy1
rect metal6 $landing_x0 $dy0 [expr {[dict get $cd x] + 14}] [expr {[lindex [dict get $cd top] 1] + 1}]
rect metal6 [expr {[dict get $cz x] - 9}] $dy0 $landing_x1 [expr {[lindex [dict get $cz top] 1] + 1}]

# vdd stub to the pin
set vdd_x0 [expr {0.5 * $decap_pitch - 13}]
set vdd_x1 [expr {0.5 * $decap_pitch + 13}]
rect metal6 $vdd_x0 $strip_y $vdd_x1 [expr {$decap_y + 3}]
rect metal6 0 $strip_y $vdd_x1 [expr {$strip_y + 12}]
pin vdd metal6 0 $strip_y 1.8 [expr {$strip_y + 1.8}]
set cd_plate [dict get $cd plate]
rect metal5 [expr {$vdd_x1 - 6}] [expr {[lindex $cd_plate 1] + 6}] [expr {[lindex $cd_plate 0] + 0.5}] [expr {[lindex $cd_plate 3] - 6}]
for {set y [expr {[lindex $cd_plate 1] + 7}]} {$y < [lindex $cd_plate 3] - 7} {set y [expr {$y + 1.6}]} {
  rect via5 [expr {$vdd_x1 - 5}] $y [expr {$vdd_x1 - 4.38}] [expr {$y + 0.62}]
  rect via5 [expr {$vdd_x1 - 3}] $y [expr {$vdd_x1 - 2.38}] [expr {$y + 0.62}]
}

# vdd down to its track
set vdd_drop [expr {$cap_x(CE) - 36.46 / 2.0 - 0.6 - 4.6}]
set vdd_tab [expr {4.5 * $decap_pitch}]
rect metal6 [expr {$vdd_tab - 0.82}] [expr {$sheet - 6.6}] [expr {$vdd_tab + 0.82}] [expr {$decap_y + 3}]
rect metal5 [expr {$vdd_drop - 0.4}] [expr {$sheet - 6.2}] [expr {$vdd_tab + 0.6}] [expr {$sheet - 5}]
rect via5 [expr {$vdd_tab - 0.31}] [expr {$sheet - 5.91}] [expr {$vdd_tab + 0.31}] [expr {$sheet - 5.29}]
drop vdd $vdd_drop [expr {$sheet - 5.6}]

# out island and pin
set cz_plate [dict get $cz plate]
set island_y0 [expr {[lindex $cz_plate 3] + 1.5}]
set island_y1 [expr {$island_y0 + 4.3}]
rect metal5 [expr {[lindex $cz_plate 0] + 3}] [expr {[lindex $cz_plate 3] - 1}] [expr {[lindex $cz_plate 2] - 3}] $island_y1
rect metal6 [expr {[lindex $cz_plate 0] + 2}] $island_y0 [expr {[lindex [dict get $co top] 0] + 8}] $island_y1
via5_row [expr {[lindex $cz_plate 0] + 3}] [expr {$island_y0 + 0.5}] [expr {[lindex $cz_plate 2] - 3}] [expr {$island_y1 - 0.5}]
rect metal6 [expr {[lindex [dict get $co top] 2] - 6}] [expr {[dict get $cs y] - 6}] [expr {[lindex [dict get $cs top] 0] + 6}] [expr {[dict get $cs y] + 6}]
rect via6 [expr {[lindex $cz_plate 0] + 3}] [expr {$island_y0 + 1}] [expr {[lindex $cz_plate 2] - 3}] [expr {$island_y1 - 1}]
rect metal7 0 $island_y0 [expr {[lindex $cz_plate 2] - 2}] $island_y1
pin out metal7 0 $island_y0 3 $island_y1

# CO and CS bottom plates
set co_plate [dict get $co plate]
rect metal5 [expr {[dict get $co x] - 14}] [expr {[lindex $co_plate 3] - 1}] [expr {[dict get $co x] + 14}] [expr {$sheet + 1}]
drop nco [dict get $cs x] [lindex [dict get $cs plate] 1]

# gb strap and filter
set gb_y0 [expr {$decap_y - 7.5}]
set gb_y1 [expr {$decap_y + 12.5}]
foreach name {CF1 CF2} {
  set cx [lindex $cap_x($name) 0]
  rect metal6 [expr {$cx - 13}] [expr {$cap_y + 57.7}] [expr {$cx + 13}] [expr {$decap_y + 3}]
}
set gb_x [expr {5.5 * $decap_pitch}]
rect metal6 [expr {$gb_x - 13}] $gb_y0 [expr {$gb_x + 13}] [expr {$decap_y + 3}]
rect via6 [expr {$gb_x - 12}] [expr {$gb_y0 + 1}] [expr {$gb_x + 12}] [expr {$decap_y - 1}]
rect metal7 2 $gb_y0 [expr {$gb_x + 13}] $gb_y1
rect metal6 2 $gb_y0 16 [expr {$decap_y - 2}]
rect via6 3 [expr {$gb_y0 + 1}] 15 [expr {$decap_y - 3}]
set gb_pin [expr {[lindex [dict get $m1 gate] 2] - 3.9}]
rect metal5 2 $gb_pin 16 [expr {$decap_y - 2}]
via5_row 2 [expr {$gb_y0 + 0.5}] 16 [expr {$gb_y0 + 2.5}]
pin gb metal5 0 $gb_pin 16 [expr {$gb_pin + 1.6}]

# East-end tracks and pins
set east 0
foreach {net width} $tracks {
  foreach x $track_span($net) { set east [expr {max($east, $x + 2)}] }
}
set east_pins {vddl vref bias_en en range coarse3 coarse2 coarse1 coarse0 fine4 fine3 fine2 fine1 fine0}
foreach net $east_pins { lappend track_span($net) $east }
foreach {net width} $tracks {
  set xs $track_span($net)
  if {$xs eq ""} continue
  set half [expr {$width / 2}]
  rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$track($net) - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$track($net) + $half}]
}
foreach net $east_pins {
  set half [expr {$track_width($net) / 2}]
  pin $net metal4 [expr {$east - 1}] [expr {$track($net) - $half}] [expr {$east + 0.2}] [expr {$track($net) + $half}]
}

select top cell
gds write intank_core
quit -noprompt
