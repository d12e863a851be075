# ======================================================================
# detector.tcl    Layout of the phase and frequency detectors
# ======================================================================

# ----------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------
# units and rectangles, in um on the 5 nm grid
proc u {x} { return [expr {round($x*200.0)}] }
proc R {layer x1 y1 x2 y2} {
  box [u $x1] [u $y1] [u $x2] [u $y2]
  paint $layer
}
# one row of fingers
# Even columns join an m1 strap below the row, odd columns an m2 strap across
# it, and the gates a poly bar with an m1 strap above. w is one finger's width.
proc mos {kind x0 y0 w l nf} {
  set sd 0.29
  switch $kind {
    n    {set dif ndiff;   set dc ndiffc;   set g nmos}
    nlvt {set dif ndiff;   set dc ndiffc;   set g nmoslvt}
    nnvt {set dif mvndiff; set dc mvndiffc; set g nnmos}
    p    {set dif pdiff;   set dc pdiffc;   set g pmos}
    phvt {set dif pdiff;   set dc pdiffc;   set g pmoshvt}
    plvt {set dif pdiff;   set dc pdiffc;   set g pmoslvt}
  }
  set lt [expr {$nf*$l + ($nf+1)*$sd}]
  R $dif $x0 $y0 [expr {$x0+$lt}] [expr {$y0+$w}]
  set cols {}
  for {set k 0} {$k <= $nf} {incr k} {
    set xs [expr {$x0 + $k*($l+$sd)}]
    set cx [expr {$xs + $sd/2.0}]
    lappend cols $cx
    R $dc [expr {$cx-0.085}] [expr {$y0+0.06}] [expr {$cx+0.085}] [expr {$y0+$w-0.06}]
    R li  [expr {$cx-0.085}] [expr {$y0-0.02}] [expr {$cx+0.085}] [expr {$y0+$w+0.02}]
    R mcon [expr {$cx-0.085}] [expr {$y0+0.06}] [expr {$cx+0.085}] [expr {$y0+$w-0.06}]
    if {$k < $nf} {
      set gx [expr {$xs + $sd}]
      R poly $gx [expr {$y0-0.13}] [expr {$gx+$l}] [expr {$y0+$w+0.49}]
      R $g $gx $y0 [expr {$gx+$l}] [expr {$y0+$w}]
    }
  }
  # gate bar and its strap
  set gx0 [expr {$x0+$sd}]
  set gx1 [expr {$x0+$lt-$sd}]
  set yb [expr {$y0+$w}]
  R poly [expr {$gx0-0.1}] [expr {$yb+0.155}] [expr {$gx1+0.1}] [expr {$yb+0.49}]
  R pc   [expr {$gx0-0.05}] [expr {$yb+0.235}] [expr {$gx1+0.05}] [expr {$yb+0.405}]
  R li   [expr {$gx0-0.13}] [expr {$yb+0.235}] [expr {$gx1+0.13}] [expr {$yb+0.405}]
  R mcon [expr {$gx0-0.05}] [expr {$yb+0.235}] [expr {$gx1+0.05}] [expr {$yb+0.405}]
  R m1   [expr {$gx0-0.1}] [expr {$yb+0.175}] [expr {$gx1+0.1}] [expr {$yb+0.495}]
  # source and drain columns: even columns to the m1 strap below, odd ones to the m2 strap across
  set k 0
  foreach cx $cols {
    if {$k % 2 == 0} {
      R m1 [expr {$cx-0.13}] [expr {$y0-0.2}] [expr {$cx+0.13}] [expr {$y0+$w}]
    } else {
      R m1 [expr {$cx-0.13}] $y0 [expr {$cx+0.13}] [expr {$y0+$w}]
      set ym [expr {$y0+$w/2.0}]
      R via1 [expr {$cx-0.13}] [expr {$ym-0.13}] [expr {$cx+0.13}] [expr {$ym+0.13}]
    }
    incr k
  }
  set c0 [lindex $cols 0]; set cn [lindex $cols end]
  R m1 [expr {$c0-0.13}] [expr {$y0-0.52}] [expr {$cn+0.13}] [expr {$y0-0.2}]
  set c1 [lindex $cols 1]
  set cd [lindex $cols [expr {$nf % 2 ? $nf : $nf-1}]]
  set ym [expr {$y0+$w/2.0}]
  R m2 [expr {$c1-0.16}] [expr {$ym-0.13}] [expr {$cd+0.16}] [expr {$ym+0.13}]
  return [list cols $cols lt $lt sy [expr {$y0-0.36}] dy $ym gy [expr {$yb+0.335}] x0 [expr {$c0-0.13}] x1 [expr {$cn+0.13}]]
}
# vias with landing pads
proc v12 {x y} { R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
  R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  R m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}] }
proc v23 {x y} { R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
  R m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
  R m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}] }
proc v34 {x y} { R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  R m3 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
  R m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}] }
proc v13 {x y} { v12 $x $y; v23 $x $y }
proc v24 {x y} { v23 $x $y; v34 $x $y }
proc v14 {x y} { v12 $x $y; v23 $x $y; v34 $x $y
  R m3 [expr {$x-0.165}] [expr {$y-0.4}] [expr {$x+0.165}] [expr {$y+0.4}]
  R m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }
# straight wire
proc W {layer wd x1 y1 x2 y2} {
  set h [expr {$wd/2.0}]
  if {$y1 == $y2} {
    R $layer [expr {min($x1,$x2)-$h}] [expr {$y1-$h}] [expr {max($x1,$x2)+$h}] [expr {$y1+$h}]
  } else {
    R $layer [expr {$x1-$h}] [expr {min($y1,$y2)-$h}] [expr {$x1+$h}] [expr {max($y1,$y2)+$h}]
  }
}
# substrate and well tap strips
proc ptap {x1 y1 x2 y2} {
  R psd $x1 $y1 $x2 $y2
  R psc [expr {$x1+0.12}] [expr {$y1+0.06}] [expr {$x2-0.12}] [expr {$y2-0.06}]
  R li  [expr {$x1+0.04}] [expr {$y1+0.06}] [expr {$x2-0.04}] [expr {$y2-0.06}]
  R mcon [expr {$x1+0.09}] [expr {$y1+0.09}] [expr {$x2-0.09}] [expr {$y2-0.09}]
  R m1  [expr {$x1+0.06}] [expr {$y1+0.03}] [expr {$x2-0.06}] [expr {$y2-0.03}]
}
proc ntap {x1 y1 x2 y2} {
  R nsd $x1 $y1 $x2 $y2
  R nsc [expr {$x1+0.12}] [expr {$y1+0.06}] [expr {$x2-0.12}] [expr {$y2-0.06}]
  R li  [expr {$x1+0.04}] [expr {$y1+0.06}] [expr {$x2-0.04}] [expr {$y2-0.06}]
  R mcon [expr {$x1+0.09}] [expr {$y1+0.09}] [expr {$x2-0.09}] [expr {$y2-0.09}]
  R m1  [expr {$x1+0.06}] [expr {$y1+0.03}] [expr {$x2-0.06}] [expr {$y2-0.03}]
}

# ----------------------------------------------------------------------
# Reference and divider buffers, FD logic
# ----------------------------------------------------------------------

# column geometry, x relative to the column origin
set ::dig_column(ptap)        {0.0  0.6}
set ::dig_column(ntap)        {10.2 10.8}
set ::dig_column(nwell)       {4.2  11.0}
set ::dig_column(n_edge)      3.4
set ::dig_column(p_edge)      4.6
set ::dig_column(gap_lane)    4.0
set ::dig_column(left_lane)   2.07
set ::dig_column(right_lane)  6.6
set ::dig_column(output_lane) 7.2
set ::dig_column(bottom)      1.3
set ::dig_column(top)         13.3
set ::dig_column(pitch)       12.0

# stage slots: diffusion y0, finger width
set ::dig_slot(s4) {2.0    1.0}
set ::dig_slot(s3) {4.615  1.0}
set ::dig_slot(s2) {7.23   1.0}
set ::dig_slot(s1) {9.845  0.5}
set ::dig_slot(sc) {11.96  0.5}

# kit cell row origin
# The row starts left of the buffer columns and ends where it ended before
# the FD gained its retiming flop, so the right-hand pins keep their places.
set ::dig_row(x)  -11.1
set ::dig_row(y)  24.4
set ::dig_left    -16.1

# channel tracks
proc dig_track_below {k} { return [expr {16.0 + 0.8*$k}] }
proc dig_track_above {k} { return [expr {28.0 + 0.8*$k}] }

proc dig_length {fingers} { return [expr {$fingers*0.15 + ($fingers+1)*0.29}] }

# one inverter stage
# The n device ends at n_edge and the p device starts at p_edge, so gate and
# drain wires cross the gap lane at the same x in every stage and column.
proc dig_stage {x slot n_fingers p_fingers} {
  global dig_column
  lassign $::dig_slot($slot) y0 w
  set n [mos n [expr {$x + $dig_column(n_edge) - [dig_length $n_fingers]}] $y0 $w 0.15 $n_fingers]
  set p [mos p [expr {$x + $dig_column(p_edge)}] $y0 $w 0.15 $p_fingers]
  set gy [dict get $n gy]
  set dy [dict get $n dy]
  set n_cols [dict get $n cols]
  set p_cols [dict get $p cols]
  # gate, drain, sources to the rails
  R m1 [expr {$x + $dig_column(n_edge) - 0.19}] [expr {$gy-0.16}] [expr {$x + $dig_column(p_edge) + 0.19}] [expr {$gy+0.16}]
  R m2 [expr {[lindex $n_cols 1]-0.16}]         [expr {$dy-0.13}] [expr {[lindex $p_cols 1]+0.16}]          [expr {$dy+0.13}]
  R m1 [expr {$x + 0.06}]                       [expr {$y0-0.52}] [lindex $n_cols 0]                         [expr {$y0-0.2}]
  R m1 [lindex $p_cols end]                     [expr {$y0-0.52}] [expr {$x + 10.74}]                        [expr {$y0-0.2}]
  return [list gy $gy dy $dy sy [dict get $n sy] n_cols $n_cols p_cols $p_cols]
}

# Q chain stage 2, dq2 = not (dq1 or enb)
proc dig_nor_stage {x} {
  global dig_column
  lassign $::dig_slot(s2) y0 w
  set x_a [expr {$x + $dig_column(n_edge) - [dig_length 1]}]
  set x_b [expr {$x_a - 1.6}]
  set x_c [expr {$x + $dig_column(p_edge)}]
  set x_d [expr {$x_c + [dig_length 4] + 1.0}]
  set n_a [mos n $x_a $y0 $w 0.15 1]
  set n_b [mos n $x_b $y0 $w 0.15 1]
  set p_c [mos p $x_c $y0 $w 0.15 4]
  set p_d [mos p $x_d $y0 $w 0.15 4]
  set gy [dict get $n_a gy]
  set dy [dict get $n_a dy]
  set sy [dict get $n_a sy]
  # dq1 gates
  R m1 [expr {$x + $dig_column(n_edge) - 0.19}] [expr {$gy-0.16}] [expr {$x_c + 0.19}] [expr {$gy+0.16}]
  # dq2 drains
  R m2 [expr {[lindex [dict get $n_b cols] 1]-0.16}] [expr {$dy-0.13}] [expr {[lindex [dict get $p_c cols] 1]+0.16}] [expr {$dy+0.13}]
  # sources to the rails
  R m1 [expr {$x + 0.06}]                     [expr {$y0-0.52}] [lindex [dict get $n_a cols] 0] [expr {$y0-0.2}]
  R m1 [lindex [dict get $p_d cols] end]      [expr {$y0-0.52}] [expr {$x + 10.74}]              [expr {$y0-0.2}]
  # qx between the series p devices
  set x_qd [lindex [dict get $p_d cols] 1]
  set x_qc [lindex [dict get $p_c cols] end]
  W m2 0.26 $x_qd $dy $x_qd $sy
  W m2 0.26 $x_qc $sy $x_qd $sy
  v12 $x_qc $sy
  # enb gates
  set x_gate_b [expr {$x_b + [dig_length 1]/2.0}]
  set x_gate_d [expr {$x_d + [dig_length 4]/2.0}]
  v13 $x_gate_b $gy
  v13 $x_gate_d $gy
  return [list gy $gy dy $dy sy $sy n_cols [dict get $n_a cols] p_cols [dict get $p_c cols] enb $x_gate_b]
}

# one buffer column, stages from top: C (tap-off), 1, 2, 3, 4
# kind r: stage 1 of four and two fingers; kind q: NOR stage 2, double stages 3 and 4
proc dig_buffer_column {x kind} {
  global dig_column
  # rails and well
  lassign $dig_column(ptap) a b
  ptap [expr {$x+$a}] $dig_column(bottom) [expr {$x+$b}] $dig_column(top)
  lassign $dig_column(nwell) a b
  R nwell [expr {$x+$a}] [expr {$dig_column(bottom)-0.1}] [expr {$x+$b}] $dig_column(top)
  lassign $dig_column(ntap) a b
  ntap [expr {$x+$a}] [expr {$dig_column(bottom)+0.3}] [expr {$x+$b}] [expr {$dig_column(top)-0.3}]

  # stages
  if {$kind eq "q"} {
    set s4 [dig_stage $x s4 2 4]
    set s3 [dig_stage $x s3 2 4]
    set s2 [dig_nor_stage $x]
  } else {
    set s4 [dig_stage $x s4 1 2]
    set s3 [dig_stage $x s3 1 2]
    set s2 [dig_stage $x s2 1 2]
  }
  if {$kind eq "r"} {
    set s1 [dig_stage $x s1 2 4]
  } else {
    set s1 [dig_stage $x s1 1 2]
  }
  set sc [dig_stage $x sc 1 2]

  set x_gap    [expr {$x + $dig_column(gap_lane)}]
  set x_left   [expr {$x + $dig_column(left_lane)}]
  set x_right  [expr {$x + $dig_column(right_lane)}]
  set x_output [expr {$x + $dig_column(output_lane)}]

  # stage 1 to stages 2 and C
  W m2 0.2 $x_gap [dict get $s1 dy] $x_gap [dict get $s2 gy]
  v12 $x_gap [dict get $s2 gy]
  R m2 [expr {$x_left-0.1}] [expr {[dict get $s1 dy]-0.13}] [lindex [dict get $s1 n_cols] 1] [expr {[dict get $s1 dy]+0.13}]
  W m2 0.2 $x_left [dict get $s1 dy] $x_left [dict get $sc gy]
  R m1 [expr {$x_left-0.13}] [expr {[dict get $sc gy]-0.16}] [expr {$x + $dig_column(n_edge) - 0.5}] [expr {[dict get $sc gy]+0.16}]
  v12 $x_left [dict get $sc gy]
  # stages 2 to 3 to 4
  W m2 0.2 $x_gap [dict get $s2 dy] $x_gap [dict get $s3 gy]
  v12 $x_gap [dict get $s3 gy]
  W m2 0.2 $x_gap [dict get $s3 dy] $x_gap [dict get $s4 gy]
  v12 $x_gap [dict get $s4 gy]
  # input landing
  R m1 [expr {$x + $dig_column(p_edge) + 0.8}] [expr {[dict get $s1 gy]-0.16}] [expr {$x_right+0.13}] [expr {[dict get $s1 gy]+0.16}]
  v12 $x_right [dict get $s1 gy]

  # output drops
  # Straight m3 drops to the bottom pins, identical in the three columns, so
  # refn/din/dqn and ref4/di4/dq4 leave with equal length and neighbours.
  v23 $x_gap [dict get $s3 dy]
  W m3 0.3 $x_gap [dict get $s3 dy] $x_gap 0.2
  R m2 [lindex [dict get $s4 p_cols] 1] [expr {[dict get $s4 dy]-0.13}] [expr {$x_output+0.14}] [expr {[dict get $s4 dy]+0.13}]
  v23 $x_output [dict get $s4 dy]
  W m3 0.3 $x_output [dict get $s4 dy] $x_output 0.2

  # rails to the column buses
  set x_vss [expr {$x + 0.3}]
  R m1 [expr {$x+0.06}] [expr {$dig_column(top)-0.2}] [expr {$x+0.54}] 14.3
  v12 $x_vss 14.1
  v23 $x_vss 14.1
  set x_vdd [expr {$x + 10.5}]
  R m1 [expr {$x+10.26}] [expr {$dig_column(top)-0.5}] [expr {$x+10.74}] 15.3
  v12 $x_vdd 15.1
  v23 $x_vdd 15.1

  set result [list gap $x_gap right $x_right output $x_output tap [dict get $sc dy] input [dict get $s1 gy]]
  if {$kind eq "q"} { lappend result enb [dict get $s2 enb] enb_y [dict get $s2 gy] }
  return $result
}

# kit cell pin: mcon and via1 on the li pin, m2 stub to a channel track
proc dig_cell_pin {x y track_y} {
  R li   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
  R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
  v12 $x $y
  W m2 0.14 $x $y $x $track_y
  v23 $x $track_y
}

# region pin
proc dig_port {net x1 y1 x2 y2} {
  R m3 $x1 $y1 $x2 $y2
  box [u $x1] [u $y1] [u $x2] [u $y2]
  label $net c m3
  port make
}

proc det_dig {} {
  set left   $::dig_left
  set width  47.0
  set height 36.0

  # ---------------------------------------------------------------
  # buffer columns
  # ---------------------------------------------------------------
  # Translated copies at one pitch: the three chains see the same wiring.
  set column_ref [dig_buffer_column  1.0 r]
  set column_i   [dig_buffer_column 13.0 i]
  set column_q   [dig_buffer_column 25.0 q]

  # column supply buses
  R m3 0.8 13.8 25.6 14.4
  R m3 2.8 14.8 35.8 15.4

  # ---------------------------------------------------------------
  # kit cell row
  # ---------------------------------------------------------------
  addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
  set cells {
    TAP1 tapvpwrvgnd_1 0.46
    XBQ1 buf_1         1.38
    XBQ2 buf_1         1.38
    XBQ3 buf_1         1.38
    XENB inv_1         1.38
    XENP inv_1         1.38
    TAP2 tapvpwrvgnd_1 0.46
    XF1  dfxbp_1       8.74
    XF2  dfxtp_1       7.36
    TAP3 tapvpwrvgnd_1 0.46
    XF3  edfxtp_1      11.04
    XFEN dfxtp_1       7.36
    TAP4 tapvpwrvgnd_1 0.46
    XACT nor3b_1       2.76
    XIDL inv_1         1.38
    XUPB nand2_1       1.38
    XUP  inv_1         1.38
    XDN  nor2_1        1.38
    XDNB inv_1         1.38
    TAP5 tapvpwrvgnd_1 0.46
  }
  set x $::dig_row(x)
  set row_y $::dig_row(y)
  foreach {name cell w} $cells {
    set at($name) $x
    box [u $x] [u $row_y] [u $x] [u $row_y]
    getcell sky130_fd_sc_hd__$cell
    identify $name
    set x [expr {$x + $w}]
  }

  # ---------------------------------------------------------------
  # channel below the row
  # ---------------------------------------------------------------
  # column exits: tap-off up the gap lane, input down the right lane
  foreach column [list $column_ref $column_i $column_q] out_track {1 2 4} in_track {0 3 6} {
    set x_gap   [dict get $column gap]
    set x_right [dict get $column right]
    W m2 0.2 $x_gap [dict get $column tap] $x_gap [dig_track_below $out_track]
    v23 $x_gap [dig_track_below $out_track]
    W m2 0.2 $x_right [dig_track_below $in_track] $x_right [dict get $column input]
    v23 $x_right [dig_track_below $in_track]
  }

  # cell pins: cell, pin x, pin y, track
  set pins_below {
    XENB 0.485 1.195 9
    XENB 0.885 0.57  5
    XENP 0.485 1.195 5
    XENP 0.885 0.57  7
    XF1  0.265 1.3   1
    XF1  1.51  0.96  2
    XF2  0.265 1.3   1
    XF2  1.51  0.96  4
    XF3  0.27  1.3   1
    XFEN 0.265 1.3   1
    XFEN 1.51  0.96  8
    XACT 1.185 1.1   5
  }
  foreach {name dx dy track} $pins_below {
    dig_cell_pin [expr {$at($name)+$dx}] [expr {$row_y+$dy}] [dig_track_below $track]
  }

  # tracks: net, track, x from, x to
  set lane_enb 37.3
  set lane_enp 39.3
  set tracks [list \
    ref     0 $left                        [dict get $column_ref right] \
    refclk  1 [expr {$at(XF1)+0.265}]      [expr {$at(XFEN)+0.265}] \
    fdi     2 [expr {$at(XF1)+1.51}]       [dict get $column_i gap] \
    div_i   3 $left                        [dict get $column_i right] \
    fdq     4 [expr {$at(XF2)+1.51}]       [dict get $column_q gap] \
    enb     5 [expr {$at(XENB)+0.885}]     $lane_enb \
    div_q   6 $left                        [dict get $column_q right] \
    enp     7 [expr {$at(XENP)+0.885}]     $lane_enp \
    fd_en   8 $left                        [expr {$at(XFEN)+1.51}] \
    pump_en 9 $left                        [expr {$at(XENB)+0.485}] ]
  foreach {net track x1 x2} $tracks {
    W m3 0.3 [expr {max($x1,$left+0.15)}] [dig_track_below $track] [expr {min($x2,$width-0.15)}] [dig_track_below $track]
  }

  # input load balance
  # Open track ends give ref and div_i the m2+m3 wire length of div_q from
  # pin to first gate, so the three input drivers see the same load.
  set x_q [dict get $column_q right]
  W m3 0.3 [dict get $column_ref right] [dig_track_below 0] [expr {$x_q + 4.8}] [dig_track_below 0]
  W m3 0.3 [dict get $column_i right]   [dig_track_below 3] [expr {$x_q + 2.4}] [dig_track_below 3]

  foreach net {ref div_i div_q fd_en pump_en} track {0 3 6 8 9} {
    dig_port $net $left [expr {[dig_track_below $track]-0.2}] [expr {$left+0.4}] [expr {[dig_track_below $track]+0.2}]
  }

  # enb and enp lanes
  W m3 0.4 $lane_enb [dig_track_below 5] $lane_enb 0.2
  W m3 0.4 $lane_enp [dig_track_below 7] $lane_enp 0.2
  W m3 0.3 [dict get $column_q enb] [dict get $column_q enb_y] $lane_enb [dict get $column_q enb_y]

  # ---------------------------------------------------------------
  # channel above the row
  # ---------------------------------------------------------------
  # The edfxtp_1's D and DE pins are met low, under its inner metal1, and
  # the nor3b_1's inputs at staggered heights.
  set pins_above {
    XBQ1 0.275 1.17  1
    XBQ1 1.16  2.0   6
    XBQ2 0.275 1.17  2
    XBQ2 1.16  2.0   0
    XBQ3 0.275 1.17  3
    XBQ3 1.16  2.0   4
    XF1  7.05  2.0   1
    XF1  8.48  2.0   5
    XF2  7.05  2.0   2
    XF3  1.805 0.95  5
    XF3  2.34  0.95  2
    XF3  10.63 2.0   3
    XFEN 7.05  2.0   5
    XACT 0.3   2.0   0
    XACT 1.645 1.45  2
    XACT 2.16  1.3   5
    XIDL 0.485 1.195 0
    XIDL 0.9   1.9   6
    XUPB 0.26  1.19  3
    XUPB 0.7   1.9   1
    XUPB 1.1   1.2   0
    XUP  0.485 1.195 1
    XUP  0.9   1.9   2
    XDN  0.26  1.2   3
    XDN  0.68  0.575 4
    XDN  1.12  1.2   6
    XDNB 0.485 1.195 4
    XDNB 0.9   1.9   3
  }
  foreach {name dx dy track} $pins_above {
    dig_cell_pin [expr {$at($name)+$dx}] [expr {$row_y+$dy}] [dig_track_above $track]
  }

  set fan_fupb 43.2
  set fan_fup  43.9
  set fan_fdn  44.6
  set tracks [list \
    q2      0 $left                       [expr {$at(XBQ2)+1.16}] \
    fdact   0 [expr {$at(XACT)+0.3}]      $width \
    fq1     1 [expr {$at(XBQ1)+0.275}]    [expr {$at(XF1)+7.05}] \
    fupb    1 [expr {$at(XUPB)+0.7}]      $fan_fupb \
    fq2     2 [expr {$at(XBQ2)+0.275}]    [expr {$at(XACT)+1.645}] \
    fup     2 [expr {$at(XUP)+0.9}]       $fan_fup \
    fq3     3 [expr {$at(XBQ3)+0.275}]    [expr {$at(XDN)+0.26}] \
    fdnb    3 [expr {$at(XDNB)+0.9}]      $width \
    q3      4 $left                       [expr {$at(XBQ3)+1.16}] \
    fdn     4 [expr {$at(XDN)+0.68}]      $fan_fdn \
    fq1b    5 [expr {$at(XF1)+8.48}]      [expr {$at(XF3)+1.805}] \
    fd_en_r 5 [expr {$at(XFEN)+7.05}]     [expr {$at(XACT)+2.16}] \
    q1      6 $left                       [expr {$at(XBQ1)+1.16}] \
    fdidle  6 [expr {$at(XIDL)+0.9}]      $width ]
  foreach {net track x1 x2} $tracks {
    W m3 0.3 [expr {max($x1,$left+0.15)}] [dig_track_above $track] [expr {min($x2,$width-0.15)}] [dig_track_above $track]
  }

  # right pins
  # Three pins sit on their tracks; the other three fan out below on m2
  # because the 0.8 um track pitch is closer than the 2 um pin spacing.
  foreach {net track x_fan y_pin} [list fupb 1 $fan_fupb 25.6  fup 2 $fan_fup 23.2  fdn 4 $fan_fdn 20.8] {
    v23 $x_fan [dig_track_above $track]
    W m2 0.2 $x_fan [dig_track_above $track] $x_fan $y_pin
    v23 $x_fan $y_pin
    W m3 0.3 $x_fan $y_pin [expr {$width-0.15}] $y_pin
    dig_port $net [expr {$width-0.4}] [expr {$y_pin-0.2}] $width [expr {$y_pin+0.2}]
  }
  foreach {net track} {fdact 0 fdnb 3 fdidle 6} {
    dig_port $net [expr {$width-0.4}] [expr {[dig_track_above $track]-0.2}] $width [expr {[dig_track_above $track]+0.2}]
  }
  foreach {net track} {q2 0 q3 4 q1 6} {
    dig_port $net $left [expr {[dig_track_above $track]-0.2}] [expr {$left+0.4}] [expr {[dig_track_above $track]+0.2}]
  }

  # ---------------------------------------------------------------
  # bottom pins
  # ---------------------------------------------------------------
  foreach column [list $column_ref $column_i $column_q] net3 {refn din dqn} net4 {ref4 di4 dq4} {
    set x_gap    [dict get $column gap]
    set x_output [dict get $column output]
    dig_port $net3 [expr {$x_gap-0.2}]    0.0 [expr {$x_gap+0.2}]    0.4
    dig_port $net4 [expr {$x_output-0.2}] 0.0 [expr {$x_output+0.2}] 0.4
  }
  dig_port enb [expr {$lane_enb-0.2}] 0.0 [expr {$lane_enb+0.2}] 0.4
  dig_port enp [expr {$lane_enp-0.2}] 0.0 [expr {$lane_enp+0.2}] 0.4

  # ---------------------------------------------------------------
  # supplies
  # ---------------------------------------------------------------
  # Buffer and kit cell supplies run on separate m2 straps that meet only at
  # the top pads, so logic switching current stays off the clock buffer rails.
  # The straps and pads sit left of the kit cell row, at the cell's edge.
  # column straps
  set x [expr {$left + 0.8}]
  R m3 $x 13.8 0.8 14.4
  R m3 [expr {$x+2.0}] 14.8 2.8 15.4
  R m2 $x 13.8 [expr {$x+0.6}] 35.8
  v23 [expr {$x+0.3}] 14.1
  R m2 [expr {$x+2.0}] 14.8 [expr {$x+2.6}] 35.8
  v23 [expr {$x+2.3}] 15.1
  # kit cell straps
  R m1 [expr {$x+1.0}] [expr {$row_y-0.24}] $::dig_row(x) [expr {$row_y+0.24}]
  R m2 [expr {$x+1.0}] [expr {$row_y-0.3}]  [expr {$x+1.6}] 35.8
  v12 [expr {$x+1.3}] $row_y
  R m1 [expr {$x+3.0}] [expr {$row_y+2.48}] $::dig_row(x) [expr {$row_y+2.96}]
  R m2 [expr {$x+3.0}] [expr {$row_y+2.42}] [expr {$x+3.6}] 35.8
  v12 [expr {$x+3.3}] [expr {$row_y+2.72}]
  # pads
  foreach dx {0.3 1.3 2.3 3.3} {
    foreach y_via {34.5 35.3} { v23 [expr {$x+$dx}] $y_via }
  }
  dig_port vss [expr {$left+0.6}] 34.0 [expr {$left+2.6}] $height
  dig_port vdd [expr {$left+3.0}] 34.0 [expr {$left+5.0}] $height
}

# ----------------------------------------------------------------------
# PD pump
# ----------------------------------------------------------------------

# Mirror transform
# Every shape of the switch strip goes through pd_R, so the DN switch set and
# the DN half of the replica are exact x mirrors of the UP ones.
set pd_mirror 0
set pd_axis   0.0

proc pd_x {x} {
  global pd_mirror pd_axis
  if {$pd_mirror} { return [expr {2.0*$pd_axis - $x}] }
  return $x
}
proc pd_R {layer x1 y1 x2 y2} {
  set a [pd_x $x1]
  set b [pd_x $x2]
  R $layer [expr {min($a,$b)}] $y1 [expr {max($a,$b)}] $y2
}
proc pd_W   {layer width x1 y1 x2 y2} { W $layer $width [pd_x $x1] $y1 [pd_x $x2] $y2 }
proc pd_v12 {x y} { v12 [pd_x $x] $y }
proc pd_v23 {x y} { v23 [pd_x $x] $y }
proc pd_v13 {x y} { v13 [pd_x $x] $y }

# Device layers
proc pd_layers {kind} {
  switch $kind {
    n    { return {ndiff ndiffc nmos} }
    nlvt { return {ndiff ndiffc nmoslvt} }
    p    { return {pdiff pdiffc pmos} }
    phvt { return {pdiff pdiffc pmoshvt} }
  }
}

# Row-local y, optionally flipped
# frame is {centre sign}: y = centre + sign*offset
proc pd_y {frame offset} {
  lassign $frame centre sign
  return [expr {$centre + $sign*$offset}]
}
proc pd_RF {frame layer x1 o1 x2 o2} {
  set a [pd_y $frame $o1]
  set b [pd_y $frame $o2]
  pd_R $layer $x1 [expr {min($a,$b)}] $x2 [expr {max($a,$b)}]
}

# Switch device
# Same drawing as mos, but through pd_R; with flip 1 the row is
# upside down about its centre line (gate strap below, even strap above).
proc pd_mos {kind x0 y0 w l nf flip} {
  lassign [pd_layers $kind] diffusion contact gate
  set column 0.29
  set length [expr {$nf*$l + ($nf+1)*$column}]
  set half   [expr {$w/2.0}]
  set frame  [list [expr {$y0 + $half}] [expr {$flip ? -1.0 : 1.0}]]
  pd_RF $frame $diffusion $x0 [expr {-$half}] [expr {$x0+$length}] $half
  set cols {}
  for {set k 0} {$k <= $nf} {incr k} {
    set left [expr {$x0 + $k*($l+$column)}]
    set cx   [expr {$left + $column/2.0}]
    lappend cols $cx
    pd_RF $frame $contact [expr {$cx-0.085}] [expr {-$half+0.06}] [expr {$cx+0.085}] [expr {$half-0.06}]
    pd_RF $frame li       [expr {$cx-0.085}] [expr {-$half-0.02}] [expr {$cx+0.085}] [expr {$half+0.02}]
    pd_RF $frame mcon     [expr {$cx-0.085}] [expr {-$half+0.06}] [expr {$cx+0.085}] [expr {$half-0.06}]
    if {$k < $nf} {
      set gx [expr {$left + $column}]
      pd_RF $frame poly  $gx [expr {-$half-0.13}] [expr {$gx+$l}] [expr {$half+0.49}]
      pd_RF $frame $gate $gx [expr {-$half}]      [expr {$gx+$l}] $half
    }
  }
  # gate bar
  set gx0 [expr {$x0+$column}]
  set gx1 [expr {$x0+$length-$column}]
  pd_RF $frame poly [expr {$gx0-0.1}]  [expr {$half+0.155}] [expr {$gx1+0.1}]  [expr {$half+0.49}]
  pd_RF $frame pc   [expr {$gx0-0.05}] [expr {$half+0.235}] [expr {$gx1+0.05}] [expr {$half+0.405}]
  pd_RF $frame li   [expr {$gx0-0.13}] [expr {$half+0.235}] [expr {$gx1+0.13}] [expr {$half+0.405}]
  pd_RF $frame mcon [expr {$gx0-0.05}] [expr {$half+0.235}] [expr {$gx1+0.05}] [expr {$half+0.405}]
  pd_RF $frame m1   [expr {$gx0-0.1}]  [expr {$half+0.175}] [expr {$gx1+0.1}]  [expr {$half+0.495}]
  # even columns to the m1 strap, odd ones to the m2 strap
  set k 0
  foreach cx $cols {
    if {$k % 2 == 0} {
      pd_RF $frame m1 [expr {$cx-0.13}] [expr {-$half-0.2}] [expr {$cx+0.13}] $half
    } else {
      pd_RF $frame m1   [expr {$cx-0.13}] [expr {-$half}] [expr {$cx+0.13}] $half
      pd_RF $frame via1 [expr {$cx-0.13}] -0.13           [expr {$cx+0.13}] 0.13
    }
    incr k
  }
  set c0 [lindex $cols 0]
  set cn [lindex $cols end]
  set c1 [lindex $cols 1]
  set cd [lindex $cols [expr {$nf % 2 ? $nf : $nf-1}]]
  pd_RF $frame m1 [expr {$c0-0.13}] [expr {-$half-0.52}] [expr {$cn+0.13}] [expr {-$half-0.2}]
  pd_RF $frame m2 [expr {$c1-0.16}] -0.13                [expr {$cd+0.16}] 0.13
  return [list cols $cols length $length \
      sy [pd_y $frame [expr {-$half-0.36}]] dy [pd_y $frame 0] gy [pd_y $frame [expr {$half+0.335}]]]
}

# Current-source row
# Finger pairs share one drain column; drains lists the net of each pair and
# a pair marked vss is a dummy. One dummy finger at each end. Dummy gates drop
# to a poly contact under the rail strap, so all their terminals sit on the rail.
proc pd_source_row {kind x0 y0 w l drains tracks} {
  lassign [pd_layers $kind] diffusion contact gate
  set column 0.29
  set nf     [expr {2*[llength $drains] + 2}]
  set length [expr {$nf*$l + ($nf+1)*$column}]
  set top    [expr {$y0+$w}]
  R $diffusion $x0 $y0 [expr {$x0+$length}] $top
  set cols {}
  for {set k 0} {$k <= $nf} {incr k} {
    set cx [expr {$x0 + $k*($l+$column) + $column/2.0}]
    lappend cols $cx
    R $contact [expr {$cx-0.085}] [expr {$y0+0.06}] [expr {$cx+0.085}] [expr {$top-0.06}]
    R li       [expr {$cx-0.085}] [expr {$y0-0.02}] [expr {$cx+0.085}] [expr {$top+0.02}]
    R mcon     [expr {$cx-0.085}] [expr {$y0+0.06}] [expr {$cx+0.085}] [expr {$top-0.06}]
  }
  # fingers
  set dummy {1}
  foreach d $drains { lappend dummy [expr {$d eq "vss"}] [expr {$d eq "vss"}] }
  lappend dummy 1
  set segments {}
  for {set k 0} {$k < $nf} {incr k} {
    set gx [expr {$x0 + $column + $k*($l+$column)}]
    R $gate $gx $y0 [expr {$gx+$l}] $top
    if {[lindex $dummy $k]} {
      R poly $gx               [expr {$y0-0.525}] [expr {$gx+$l}]      [expr {$top+0.13}]
      R pc   [expr {$gx+0.2}]  [expr {$y0-0.445}] [expr {$gx+$l-0.2}]  [expr {$y0-0.275}]
      R li   [expr {$gx+0.12}] [expr {$y0-0.445}] [expr {$gx+$l-0.12}] [expr {$y0-0.275}]
      R mcon [expr {$gx+0.2}]  [expr {$y0-0.445}] [expr {$gx+$l-0.2}]  [expr {$y0-0.275}]
    } else {
      R poly $gx [expr {$y0-0.13}] [expr {$gx+$l}] [expr {$top+0.49}]
      if {[lindex $dummy [expr {$k-1}]]} { lappend segments $gx }
      if {[lindex $dummy [expr {$k+1}]]} { lappend segments [expr {$gx+$l}] }
    }
  }
  # gate bar, split around dummies, one m1 strap
  foreach {gx0 gx1} $segments {
    R poly $gx0               [expr {$top+0.155}] $gx1               [expr {$top+0.49}]
    R pc   [expr {$gx0+0.05}] [expr {$top+0.235}] [expr {$gx1-0.05}] [expr {$top+0.405}]
    R li   [expr {$gx0-0.03}] [expr {$top+0.235}] [expr {$gx1+0.03}] [expr {$top+0.405}]
    R mcon [expr {$gx0+0.05}] [expr {$top+0.235}] [expr {$gx1-0.05}] [expr {$top+0.405}]
  }
  set gx0 [lindex $segments 0]
  set gx1 [lindex $segments end]
  R m1 [expr {$gx0-0.03}] [expr {$top+0.175}] [expr {$gx1+0.03}] [expr {$top+0.495}]
  # columns
  set roles {rail rail}
  foreach d $drains { lappend roles [expr {$d eq "vss" ? "rail" : $d}] rail }
  lappend roles rail
  foreach cx $cols role $roles {
    if {$role eq "rail"} {
      R m1 [expr {$cx-0.13}] [expr {$y0-0.2}] [expr {$cx+0.13}] $top
    } else {
      R m1 [expr {$cx-0.13}] $y0 [expr {$cx+0.13}] $top
      v12 $cx [expr {$y0 + [dict get $tracks $role]}]
    }
  }
  R m1 [expr {[lindex $cols 0]-0.13}] [expr {$y0-0.52}] [expr {[lindex $cols end]+0.13}] [expr {$y0-0.2}]
  return [list cols $cols length $length sy [expr {$y0-0.36}] gy [expr {$top+0.335}]]
}

# Switch strip tracks
proc pd_channel_y {t} { return [expr {52.2 + 0.7*$t}] }
proc pd_nbus_y    {k} { return [expr {49.4 - 0.6*$k}] }
proc pd_pbus_y    {k} { return [expr {59.8 + 0.6*$k}] }

proc pd_pin {net x1 y1 x2 y2} {
  R m3 $x1 $y1 $x2 $y2
  box [u $x1] [u $y1] [u $x2] [u $y2]
  label $net c m3
  port make
}

proc det_pd {} {
  global pd_mirror pd_axis

  # Outline
  set width    106.0
  set height    65.2
  set vss_x      1.8
  set vdd_x      3.8

  # Supply buses
  R m2 [expr {$vss_x-0.8}] 0.6 [expr {$vss_x+0.8}] 62.0
  R m2 [expr {$vdd_x-0.8}] 0.6 [expr {$vdd_x+0.8}] 64.6

  # nfet group: MDN MBN MI0 MRN
  # Common centroid: the pair grid is point-symmetric about its centre, so
  # MDN and MRN (DN current) and MI0 (UP bias) track MBN across gradients.
  # MI0 has three pairs; its odd pair sits beside the centre and a dummy pair
  # takes the mirror slot.
  set nfet_x0      6.5
  set nfet_width   2.0
  set nfet_length  8.0
  set nfet_pitch   3.6
  set nfet_y0      2.0
  set nfet_rows {
    {sn      ib_pump sn     }
    {vbp     sn      rn     }
    {sn      vbp     ib_pump}
    {ib_pump vss     sn     }
    {rn      sn      vbp    }
    {sn      ib_pump sn     }
  }
  set nfet_tracks {sn 0.30 rn 0.76 vbp 1.22 ib_pump 1.68}
  set nfet_bus    {sn 62.8 rn 63.6 vbp 64.4 ib_pump 66.3}
  set row 0
  foreach drains $nfet_rows {
    set y0   [expr {$nfet_y0 + $row*$nfet_pitch}]
    set dev  [pd_source_row n $nfet_x0 $y0 $nfet_width $nfet_length $drains $nfet_tracks]
    set cols [dict get $dev cols]
    # all tracks in every row, so each source sees the same drain wiring
    foreach {net offset} $nfet_tracks {
      set x [dict get $nfet_bus $net]
      W m2 0.26 [expr {[lindex $cols 2]-0.03}] [expr {$y0+$offset}] $x [expr {$y0+$offset}]
      v23 $x [expr {$y0+$offset}]
    }
    # gate to ib_pump
    set gy [dict get $dev gy]
    set x  [dict get $nfet_bus ib_pump]
    v12 64.2 $gy
    W m2 0.26 64.2 $gy $x $gy
    v23 $x $gy
    # rail to vss
    set sy [dict get $dev sy]
    R m1 [expr {$vss_x-0.8}] [expr {$sy-0.16}] [lindex $cols 0] [expr {$sy+0.16}]
    v12 $vss_x $sy
    incr row
  }
  set nfet_x1 [expr {$nfet_x0 + 8*$nfet_length + 9*0.29}]

  # Substrate ring
  ptap 5.5                     0.7  [expr {$nfet_x1+0.95}] 1.2
  ptap 5.5                     23.0 [expr {$nfet_x1+0.95}] 23.5
  ptap 5.5                     0.7  6.0                    23.5
  ptap [expr {$nfet_x1+0.45}]  0.7  [expr {$nfet_x1+0.95}] 23.5
  R m1 [expr {$vss_x-0.8}] 0.73  5.6 1.17
  R m1 [expr {$vss_x-0.8}] 23.03 5.6 23.47
  v12 $vss_x 0.95
  v12 $vss_x 23.25

  # pfet group: MUP MRP MPD
  # Common centroid: point-symmetric pair grid with MRP and MPD on the centre,
  # so the MUP:MPD ratio (UP current) and MRP:MPD hold across gradients.
  set pfet_x0      6.5
  set pfet_width  10.0
  set pfet_length  5.0
  set pfet_pitch  12.0
  set pfet_y0     26.0
  set pfet_rows {
    {sp vbp sp  sp}
    {sp rp  rp  sp}
    {sp sp  vbp sp}
  }
  set pfet_tracks {vbp 1.5  rp 3.0  sp 4.5}
  set pfet_bus    {sp 61.2  rp 62.0 vbp 64.4}
  set vbp_link_x  14.5
  set row 0
  foreach drains $pfet_rows {
    set y0   [expr {$pfet_y0 + $row*$pfet_pitch}]
    set dev  [pd_source_row p $pfet_x0 $y0 $pfet_width $pfet_length $drains $pfet_tracks]
    set cols [dict get $dev cols]
    foreach {net offset} $pfet_tracks {
      set x     [dict get $pfet_bus $net]
      set start [expr {$net eq "vbp" ? $vbp_link_x : [lindex $cols 2]-0.05}]
      W m2 0.4 $start [expr {$y0+$offset}] $x [expr {$y0+$offset}]
      v23 $x [expr {$y0+$offset}]
    }
    # gate to vbp track, left of the drains
    set gy [dict get $dev gy]
    v12 $vbp_link_x $gy
    W m2 0.26 $vbp_link_x [expr {$y0+1.5}] $vbp_link_x $gy
    # rail to vdd
    set sy [dict get $dev sy]
    R m1 [expr {$vdd_x-0.8}] [expr {$sy-0.16}] [lindex $cols 0] [expr {$sy+0.16}]
    v12 $vdd_x $sy
    incr row
  }
  set pfet_x1 [expr {$pfet_x0 + 10*$pfet_length + 11*0.29}]

  # Well and well taps
  # Strips between the rows keep every pdiff within 15 um of a tap (LU.3).
  R nwell 5.3 24.8 [expr {$pfet_x1+1.1}] 64.7
  ntap 5.6                    25.3 6.1                    64.5
  ntap [expr {$pfet_x1+0.4}]  25.3 [expr {$pfet_x1+0.9}]  64.5
  for {set row 1} {$row < 3} {incr row} {
    set y [expr {$pfet_y0 + $row*$pfet_pitch - 1.2}]
    ntap 5.6 $y [expr {$pfet_x1+0.9}] [expr {$y+0.45}]
  }
  ntap 5.6 64.0 105.3 64.5
  R m1 [expr {$vdd_x-0.8}] 64.03 5.7 64.47
  v12 $vdd_x 64.25

  # vertical buses (m3)
  # The buses that enter the channel stop lower the further right they sit,
  # so no two cross; vbp stops below the channel.
  W m3 0.4 61.2 [expr {$pfet_y0+4.5}]  61.2 54.3
  W m3 0.4 62.0 [expr {$pfet_y0+3.0}]  62.0 53.6
  W m3 0.4 62.8 [expr {$nfet_y0+0.30}] 62.8 52.9
  W m3 0.4 63.6 [expr {$nfet_y0+0.76}] 63.6 52.2
  W m3 0.4 64.4 [expr {$nfet_y0+1.22}] 64.4 [expr {$pfet_y0+2*$pfet_pitch+1.5}]
  W m3 0.4 66.3 [expr {$nfet_y0+1.68}] 66.3 [expr {$nfet_y0+5*$nfet_pitch+2.335}]

  # switch strip
  # N row flipped (gates down), channel, P row (gates up). Each column is a
  # transmission gate: even straps joined in m1 and odd straps in m2 across
  # the channel. Clock buses run outside the rows, so the channel carrying
  # cp, hold and x holds no clock wire.
  set switch_n_y       50.6
  set switch_p_y       58.2
  set switch_n_width   0.42
  set switch_p_width   0.5
  set switch_length    0.15
  set channel {rn 0  sn 1  x 1  rp 2  sp 3  hold 4  tp 5  tn 5  rp1 6  rn1 6  uh 6  dh 6  cp 7}
  set bus     {dq4 0  dqn 1  ref4 2  refn 3  di4 4  din 5  vdd 6  vss 6}

  # Strip supplies
  ptap 65.2 44.9 105.3 45.4
  W m1 0.5 65.5 23.25 65.5 53.25
  R nwell [expr {$pfet_x1+1.1}] 57.5 105.5 64.7

  # Transmission gates: N kind, P kind, N gate, P gate, even net, odd net
  # The DN set is the mirror of the UP set about the axis between TG2 and
  # its mirror, so UP and DN clock feedthrough match; cp sits at the axis.
  set up_set {
    {n    p    dq4  dqn  sp  tp  }
    {n    p    dqn  dq4  sp  uh  }
    {nlvt phvt dqn  dq4  uh  hold}
    {nlvt phvt refn ref4 tp  hold}
    {nlvt phvt ref4 refn tp  cp  }
  }
  set dn_set {
    {n    p    dq4  dqn  sn  tn  }
    {n    p    dqn  dq4  sn  dh  }
    {nlvt p    dqn  dq4  dh  hold}
    {nlvt p    din  di4  tn  hold}
    {nlvt p    di4  din  tn  cp  }
  }
  set up_x0         70.5
  set column_pitch   2.7
  set switch_span   [expr {4*$switch_length + 5*0.29}]
  set main_axis     [expr {$up_x0 + 4*$column_pitch + $switch_span + 0.325}]

  # Replica switches, laid as TG1 and TG2 with one finger
  set replica_up {
    {n    p    vdd vss rp  rp1}
    {nlvt phvt vdd vss rp1 x  }
  }
  set replica_dn {
    {n    p    vdd vss rn  rn1}
    {nlvt p    vdd vss rn1 x  }
  }
  set replica_x0     97.6
  set replica_pitch   1.7
  set replica_span   [expr {$switch_length + 2*0.29}]
  set replica_axis   [expr {$replica_x0 + $replica_pitch + $replica_span + 0.37}]

  set channel_hits {}
  set bus_hits {}
  foreach {gates nf x0 pitch axis mirror} [list \
      $up_set     4 $up_x0      $column_pitch  $main_axis    0 \
      $dn_set     4 $up_x0      $column_pitch  $main_axis    1 \
      $replica_up 1 $replica_x0 $replica_pitch $replica_axis 0 \
      $replica_dn 1 $replica_x0 $replica_pitch $replica_axis 1] {
    set pd_mirror $mirror
    set pd_axis   $axis
    set i 0
    foreach tg $gates {
      lassign $tg kind_n kind_p gate_n gate_p net_even net_odd
      set x [expr {$x0 + $i*$pitch}]
      set dev_n [pd_mos $kind_n $x $switch_n_y $switch_n_width $switch_length $nf 1]
      set dev_p [pd_mos $kind_p $x $switch_p_y $switch_p_width $switch_length $nf 0]
      set cols  [dict get $dev_n cols]
      set col_even [lindex $cols 0]
      set col_odd  [lindex $cols [expr {$nf == 4 ? 2 : 1}]]
      set col_gate [expr {$nf == 4 ? [lindex $cols 2] : $x + 0.29 + $switch_length/2.0}]
      # N to P
      pd_W m1 0.26 $col_even [dict get $dev_n sy] $col_even [dict get $dev_p sy]
      pd_W m2 0.26 $col_odd  [dict get $dev_n dy] $col_odd  [dict get $dev_p dy]
      # to channel tracks
      pd_v13 $col_even [pd_channel_y [dict get $channel $net_even]]
      pd_v23 $col_odd  [pd_channel_y [dict get $channel $net_odd]]
      dict lappend channel_hits $net_even [pd_x $col_even]
      dict lappend channel_hits $net_odd  [pd_x $col_odd]
      # gates to clock buses
      set y [pd_nbus_y [dict get $bus $gate_n]]
      pd_W m1 0.26 $col_gate [dict get $dev_n gy] $col_gate $y
      pd_v12 $col_gate $y
      dict lappend bus_hits n$gate_n [pd_x $col_gate]
      set y [pd_pbus_y [dict get $bus $gate_p]]
      pd_W m1 0.26 $col_gate [dict get $dev_p gy] $col_gate $y
      pd_v12 $col_gate $y
      dict lappend bus_hits p$gate_p [pd_x $col_gate]
      incr i
    }
  }
  set pd_mirror 0

  # Channel tracks
  # cp, hold and x run straight from their switches to the right edge.
  set entries {sp 61.2  rp 62.0  sn 62.8  rn 63.6}
  set exits   {cp hold x}
  dict for {net xs} $channel_hits {
    set y     [pd_channel_y [dict get $channel $net]]
    set start [tcl::mathfunc::min {*}$xs]
    set end   [tcl::mathfunc::max {*}$xs]
    if {[dict exists $entries $net]} { set start [dict get $entries $net] }
    if {$net in $exits}              { set end [expr {$width-0.15}] }
    W m3 0.3 $start $y $end $y
  }
  foreach {net x} $entries {
    v23 $x [pd_channel_y [dict get $channel $net]]
  }

  # Clock buses, feeds and top pins
  # Each clock enters from its top pin onto the P bus and drops to the N bus
  # at the strip's left end, away from cp and hold.
  foreach {net k} {dq4 0  dqn 1  ref4 2  refn 3  di4 4  din 5} {
    set feed_x [expr {66.3 + 0.7*$k}]
    set pin_x  [expr {67.0 + 2.2*$k}]
    set y_n    [pd_nbus_y $k]
    set y_p    [pd_pbus_y $k]
    W m1 0.26 $feed_x $y_n $feed_x $y_p
    v12 $feed_x $y_n
    v12 $feed_x $y_p
    W m2 0.26 $feed_x $y_n [tcl::mathfunc::max {*}[dict get $bus_hits n$net]] $y_n
    W m2 0.26 $feed_x $y_p [tcl::mathfunc::max {*}[dict get $bus_hits p$net]] $y_p
    v23 $pin_x $y_p
    W m3 0.4 $pin_x $y_p $pin_x [expr {$height-0.2}]
    pd_pin $net [expr {$pin_x-0.2}] [expr {$height-0.4}] [expr {$pin_x+0.2}] $height
  }

  # Ground shield
  # sp, rp, sn and rn cross the clock feeds here; a vss plate in m2 sits
  # between the m1 feeds and the m3 tracks.
  R m2 65.3 51.9 70.0 54.6
  v12 65.5 53.25

  # Replica gates: N to vdd, P to vss
  set y [pd_nbus_y 6]
  W m2 0.26 [tcl::mathfunc::min {*}[dict get $bus_hits nvdd]] $y 104.8 $y
  W m1 0.3  104.8 $y 104.8 64.25
  v12 104.8 $y
  set y [pd_pbus_y 6]
  W m2 0.26 [tcl::mathfunc::min {*}[dict get $bus_hits pvss]] $y 104.0 $y
  W m1 0.3  104.0 45.15 104.0 $y
  v12 104.0 $y

  # right edge pins
  W m3 0.4 66.3 12.0 [expr {$width-0.2}] 12.0
  W m3 0.4 64.4 30.0 [expr {$width-0.2}] 30.0
  foreach {net y} [list cp [pd_channel_y 7] hold [pd_channel_y 4] x [pd_channel_y 1] \
      vbp 30.0 ib_pump 12.0] {
    pd_pin $net [expr {$width-0.4}] [expr {$y-0.2}] $width [expr {$y+0.2}]
  }

  # supply pads: left and bottom edges
  R m3 0.0 40.6 [expr {$vdd_x+0.3}] 41.4
  v23 $vdd_x 41.0
  pd_pin vdd 0.0 40.0 2.0 42.0
  v23 $vss_x 9.0
  pd_pin vss 0.0  8.0 2.0 10.0
  v23 $vdd_x 1.3
  pd_pin vdd 2.8  0.0 4.8  2.0
  v13 9.0 0.95
  pd_pin vss 8.0  0.0 10.0 2.0
}

# ----------------------------------------------------------------------
# Replica OTA, hold buffer and standby switches
# ----------------------------------------------------------------------

# finger row with two gate strap levels
# Even columns join an m1 strap below, odd columns drop onto m2 tracks inside
# the row, so one row can hold several devices (ABBA pairs, matched loads).
# levels: gate strap level per finger (0 low, 1 high); tracks: height above y0
# of the m2 track of each odd column; dummy: y of the rail the end dummies tie to.
proc ota_row {kind x0 y0 w l levels tracks {dummy ""} {gap 0.3}} {
  set sd 0.29
  switch $kind {
    nnvt {set dif mvndiff; set dc mvndiffc; set g nnmos}
    plvt {set dif pdiff;   set dc pdiffc;   set g pmoslvt}
  }
  set nf [llength $levels]
  set lt [expr {$nf*$l + ($nf+1)*$sd}]
  set yb [expr {$y0+$w}]
  R $dif $x0 $y0 [expr {$x0+$lt}] $yb
  set cols {}
  for {set k 0} {$k <= $nf} {incr k} {
    set cx [expr {$x0 + $k*($l+$sd) + $sd/2.0}]
    lappend cols $cx
    ota_column $dc $cx $y0 $yb
  }
  # fingers and gate heads
  set span {0 {} 1 {}}
  for {set k 0} {$k < $nf} {incr k} {
    set lv [lindex $levels $k]
    set gx [expr {$x0 + $sd + $k*($l+$sd)}]
    ota_finger $g $gx $y0 $yb $l [expr {$lv*0.67}]
    dict lappend span $lv $gx
  }
  foreach lv {0 1} {
    set xs [dict get $span $lv]
    if {[llength $xs] == 0} continue
    set dy [expr {$lv*0.67}]
    R m1 [expr {[lindex $xs 0]-0.1}] [expr {$yb+0.175+$dy}] [expr {[lindex $xs end]+$l+0.1}] [expr {$yb+0.495+$dy}]
  }
  # source columns down, drain columns onto tracks
  set k 0
  set tr {}
  foreach cx $cols {
    if {$k % 2 == 0} {
      R m1 [expr {$cx-0.13}] [expr {$y0-0.2}] [expr {$cx+0.13}] $yb
    } else {
      R m1 [expr {$cx-0.13}] $y0 [expr {$cx+0.13}] $yb
      set ty [expr {$y0 + [lindex $tracks [expr {$k/2}]]}]
      R via1 [expr {$cx-0.13}] [expr {$ty-0.13}] [expr {$cx+0.13}] [expr {$ty+0.13}]
      dict lappend tr $ty $cx
    }
    incr k
  }
  dict for {ty xs} $tr {
    set xs [lsort -real $xs]
    R m2 [expr {[lindex $xs 0]-0.16}] [expr {$ty-0.13}] [expr {[lindex $xs end]+0.16}] [expr {$ty+0.13}]
  }
  set c0 [lindex $cols 0]; set cn [lindex $cols end]
  R m1 [expr {$c0-0.13}] [expr {$y0-0.52}] [expr {$cn+0.13}] [expr {$y0-0.2}]
  # end dummies
  # Dummy gates sit on field beside the end fingers, so these get the same
  # poly neighbours as the inner ones without adding devices. Each dummy is
  # tied to the rail below.
  if {$dummy ne ""} {
    foreach gx [list [expr {$x0-$gap-$l}] [expr {$x0+$lt+$gap}]] {
      R poly $gx [expr {$y0-0.13}] [expr {$gx+$l}] [expr {$yb+0.49}]
      R pc   [expr {$gx+0.05}] [expr {$yb+0.235}] [expr {$gx+$l-0.05}] [expr {$yb+0.405}]
      R li   [expr {$gx-0.03}] [expr {$yb+0.235}] [expr {$gx+$l+0.03}] [expr {$yb+0.405}]
      R mcon [expr {$gx+0.05}] [expr {$yb+0.235}] [expr {$gx+$l-0.05}] [expr {$yb+0.405}]
      R m1   [expr {$gx-0.03}] $dummy [expr {$gx+$l+0.03}] [expr {$yb+0.495}]
    }
  }
  return [list cols $cols lt $lt sy [expr {$y0-0.36}] g0 [expr {$yb+0.335}] g1 [expr {$yb+1.005}] \
    x0 [expr {$c0-0.13}] x1 [expr {$cn+0.13}]]
}

proc ota_column {dc cx y0 yb} {
  R $dc  [expr {$cx-0.085}] [expr {$y0+0.06}] [expr {$cx+0.085}] [expr {$yb-0.06}]
  R li   [expr {$cx-0.085}] [expr {$y0-0.02}] [expr {$cx+0.085}] [expr {$yb+0.02}]
  R mcon [expr {$cx-0.085}] [expr {$y0+0.06}] [expr {$cx+0.085}] [expr {$yb-0.06}]
}

proc ota_finger {g gx y0 yb l dy} {
  R poly $gx [expr {$y0-0.13}] [expr {$gx+$l}] [expr {$yb+0.49+$dy}]
  R $g   $gx $y0 [expr {$gx+$l}] $yb
  R poly $gx [expr {$yb+0.155+$dy}] [expr {$gx+$l}] [expr {$yb+0.49+$dy}]
  R pc   [expr {$gx+0.05}] [expr {$yb+0.235+$dy}] [expr {$gx+$l-0.05}] [expr {$yb+0.405+$dy}]
  R li   [expr {$gx-0.03}] [expr {$yb+0.235+$dy}] [expr {$gx+$l+0.03}] [expr {$yb+0.405+$dy}]
  R mcon [expr {$gx+0.05}] [expr {$yb+0.235+$dy}] [expr {$gx+$l-0.05}] [expr {$yb+0.405+$dy}]
}

# m3 pin square touching an edge, with its label
proc ota_pin {net x y edge} {
  switch $edge {
    left   {set b [list 0 [expr {$y-0.2}] 0.4 [expr {$y+0.2}]]}
    right  {set b [list [expr {$x-0.4}] [expr {$y-0.2}] $x [expr {$y+0.2}]]}
    bottom {set b [list [expr {$x-0.2}] 0 [expr {$x+0.2}] 0.4]}
    top    {set b [list [expr {$x-0.2}] [expr {$y-0.4}] [expr {$x+0.2}] $y]}
  }
  R m3 {*}$b
  label $net c m3
}

# supply pad 2 x 2 um
proc ota_pad {net x1 y1} {
  R m3 $x1 $y1 [expr {$x1+2}] [expr {$y1+2}]
  label $net c m3
}

# column x of a mos row, and the midpoint to its right
proc ota_col {d k} { lindex [dict get $d cols] $k }
proc ota_mid {d k} { expr {([ota_col $d $k] + [ota_col $d [expr {$k+1}]])/2.0} }

proc det_ota {} {
  set width  120.0
  set height  62.5

  # ---------------------------------------------------------------- bias mirrors
  # ib_ota mirror rows
  # All ib_ota mirrors use the same 1 x 4 um finger as the diode MBO so the
  # ratios hold; every row gets its own tap strip below.
  set rows {
    2.0 {MA0 2  MB0 12}
    5.0 {MQ1 6  MBO 10}
    8.0 {MQ3 6  MA7 1}
  }
  set spine 73.0
  foreach {y0 devs} $rows {
    ptap 0.7 [expr {$y0-1.2}] 72.5 [expr {$y0-0.7}]
    set x 1.9
    foreach {name nf} $devs {
      set d [mos n $x $y0 1 4 $nf]
      set dev($name) $d
      set x [expr {$x + [dict get $d lt] + 0.6}]
    }
    set gy [dict get $d gy]
    set sy [dict get $d sy]
    W m1 0.32 2.0 $gy $spine $gy
    W m1 0.32 2.0 $sy [expr {$x-0.6}] $sy
    R m1 1.9 [expr {$y0-0.75}] [expr {$x-0.6}] [expr {$y0-0.5}]
    v13 $spine $gy
  }
  ptap 0.7 10.2 72.5 10.7
  ptap 0.7 0.8 82.0 1.3
  ptap 0.7 0.8 1.2 22.3
  # ib_ota diode and spine
  set d $dev(MBO)
  W m2 0.26 [ota_col $d 9] 5.5 $spine 5.5
  v23 $spine 5.5
  W m3 0.4 $spine 0.2 $spine 9.335
  ota_pin ib_ota $spine 0 bottom

  # ---------------------------------------------------------------- nnvt pairs
  # thick oxide input pairs
  # Both pairs are ABBA (A A B B B B A A) with dummy gates tied to vss: common
  # centroid keeps the OTA and hold-buffer offsets low (static phase error).
  set pa [ota_row nnvt 3.6 12.4 2 0.9 {0 0 1 1 1 1 0 0} {0.5 1.5 1.5 0.5} 10.45]
  ptap 0.7 16.1 16.5 16.6
  set pb [ota_row nnvt 3.6 18.0 2 0.9 {0 0 1 1 1 1 0 0} {0.5 1.5 1.5 0.5} 16.35]
  ptap 0.7 21.8 16.5 22.3
  ptap 16.0 10.2 16.5 22.3

  # at: MA0 to pair A sources
  set x [ota_col $dev(MA0) 1]
  v23 $x 2.5
  W m3 0.4 $x 2.5 $x 12.04
  v13 $x 12.04
  # bt: MB0 to pair B sources
  set x [ota_col $dev(MB0) 1]
  v23 $x 2.5
  W m3 0.4 $x 2.5 $x 17.64
  v23 $x 17.64
  W m2 0.26 13.1 17.64 $x 17.64
  v12 13.1 17.64
  # x: left pin to MA2 gates
  # x and fd reach the pair straight from their edges with no parallel
  # neighbour over the gates, which keeps replica-loop error pickup low.
  W m3 0.4 0.2 15.405 6.6 15.405
  v13 6.6 15.405
  ota_pin x 0 15.405 left
  # hold: left pin to MB1 gates, up to the hold trunk
  W m3 0.4 0.2 20.335 4.5 20.335
  v13 4.5 20.335
  ota_pin hold 0 20.335 left
  W m3 0.4 4.5 20.335 4.5 38.8
  v23 4.5 38.8
  # vsense: bottom pin to MB2 gates
  W m3 0.4 9.2 0.2 9.2 21.005
  v13 9.2 21.005
  ota_pin vsense 9.2 0 bottom
  # fd: top pin down to MA1 gates
  W m3 0.4 12.5 14.735 12.5 [expr {$height-0.2}]
  v13 12.5 14.735
  ota_pin fd 12.5 $height top
  # pair drains out to the right
  W m2 0.26 12.075 12.9 18.4 12.9
  W m2 0.26 9.695  13.9 17.2 13.9
  W m2 0.26 12.075 18.5 19.6 18.5
  W m2 0.26 9.695  19.5 20.8 19.5
  v23 18.4 12.9
  v23 17.2 13.9
  v23 19.6 18.5
  v23 20.8 19.5

  # ---------------------------------------------------------------- hold bias
  # vbh mirror MQ5 from ib_pump
  set q5 [mos n 30.0 12.0 8 8 2]
  R m1 30.0 10.6 47.0 11.5
  # ib_pump: left pin, gate, top pin
  ota_pin ib_pump 0 22.9 left
  W m3 0.4 0.2 22.9 1.0 22.9
  v23 1.0 22.9
  W m2 0.26 1.0 22.9 40.0 22.9
  v23 40.0 22.9
  v13 40.0 20.335
  W m3 0.4 40.0 20.335 40.0 [expr {$height-0.2}]
  ota_pin ib_pump 40.0 $height top
  # vbh to MB6 and MQ6 gates
  W m2 0.26 [ota_col $q5 1] 16.0 42.58 16.0
  v23 42.58 16.0
  W m3 0.4 42.58 16.0 42.58 22.9
  v23 42.58 22.9
  W m2 0.26 42.58 22.9 57.3 22.9
  v23 57.3 22.9
  W m3 0.4 57.3 22.9 57.3 50.835
  v13 57.3 50.835

  # ---------------------------------------------------------------- channel
  # horizontal moves on m2, verticals on m3
  # vbf: MQ1 to MF1, MF2, MQ2
  set x [ota_col $dev(MQ1) 5]
  v23 $x 5.5
  W m3 0.4 $x 5.5 $x 30.0
  v23 $x 30.0
  W m2 0.26 10.435 30.0 $x 30.0
  v23 10.435 30.0
  W m3 0.4 10.435 30.0 10.435 46.0
  v23 10.435 46.0
  # vcas: MQ3 to MC1, MC2, MQ4
  W m2 0.26 [ota_col $dev(MQ3) 5] 8.5 24.3 8.5
  v23 24.3 8.5
  W m3 0.4 24.3 8.5 24.3 32.0
  v23 24.3 32.0
  W m2 0.26 24.3 32.0 47.935 32.0
  v23 47.935 32.0
  W m3 0.4 47.935 32.0 47.935 55.6
  v23 47.935 55.6
  # vc: pair A and MA7 to the loads
  W m3 0.4 17.2 13.9 17.2 34.0
  v23 17.2 34.0
  set x [ota_col $dev(MA7) 1]
  v23 $x 8.5
  W m3 0.4 $x 8.5 $x 34.0
  v23 $x 34.0
  W m2 0.26 17.2 34.0 $x 34.0
  v23 24.45 34.0
  W m3 0.4 24.45 34.0 24.45 46.5
  v23 24.45 46.5
  # ad: pair A to the loads
  W m3 0.4 18.4 12.9 18.4 32.0
  v23 18.4 32.0
  W m2 0.26 18.4 32.0 21.87 32.0
  v23 21.87 32.0
  W m3 0.4 21.87 32.0 21.87 50.5
  v23 21.87 50.5
  # f1: pair B to MF1 and MC1
  W m3 0.4 19.6 18.5 19.6 28.0
  v23 19.6 28.0
  W m2 0.26 6.08 28.0 42.9 28.0
  v23 6.08 28.0
  W m3 0.4 6.08 28.0 6.08 50.5
  v23 6.08 50.5
  v23 42.9 28.0
  W m3 0.4 42.9 28.0 42.9 52.14
  v13 42.9 52.14
  # f2: pair B to MF2 and MC2
  W m3 0.4 20.8 19.5 20.8 26.0
  v23 20.8 26.0
  W m2 0.26 14.78 26.0 45.4 26.0
  v23 14.78 26.0
  W m3 0.4 14.78 26.0 14.78 50.5
  v23 14.78 50.5
  v23 45.4 26.0
  W m3 0.4 45.4 26.0 45.4 52.14
  v13 45.4 52.14
  # vbp: MA6 to the left pin and the top pin
  ota_pin vbp 0 35.5 left
  W m3 0.4 0.2 35.5 1.0 35.5
  v23 1.0 35.5
  W m2 0.26 1.0 35.5 34.16 35.5
  v23 34.16 35.5
  W m3 0.4 34.16 35.5 34.16 50.5
  v23 34.16 50.5
  W m3 0.4 36.74 50.5 36.74 [expr {$height-0.2}]
  v23 36.74 50.5
  ota_pin vbp 36.74 $height top
  # cp: left pin to the switches
  ota_pin cp 0 37.8 left
  W m3 0.4 0.2 37.8 1.0 37.8
  v23 1.0 37.8
  W m2 0.26 1.0 37.8 58.6 37.8
  v23 58.6 37.8
  W m3 0.4 58.6 25.64 58.6 37.8
  v13 58.6 25.64
  v13 58.6 30.64
  # fd: across to the switches
  v23 12.5 24.0
  W m2 0.26 12.5 24.0 64.6 24.0
  v23 64.6 24.0
  W m3 0.4 64.6 24.0 64.6 30.64
  v13 64.6 25.64
  v13 64.6 30.64
  # hold trunk
  # One m2 trunk from the MB1 gate to MB5, MB6, the switches and the caps.
  W m2 0.26 4.5 38.8 98.0 38.8

  # ---------------------------------------------------------------- standby switches
  # cp and fd to hold in standby
  # enb and enp run straight up to the top edge on the right, away from the x
  # and fd inputs on the left, so their edges do not couple into the loop.
  ptap 58.3 24.6 72.5 25.1
  set tc1 [mos n 60.0 26.0 1 0.5 1]
  set tf1 [mos n 63.0 26.0 1 0.5 1]
  R nwell 58.8 29.6 65.6 34.0
  set tc2 [mos phvt 60.0 31.0 1 0.15 1]
  set tf2 [mos phvt 63.0 31.0 1 0.15 1]
  ntap 59.2 33.0 65.2 33.5
  # source straps out to cp and fd
  W m1 0.32 58.45 25.64 60.3 25.64
  W m1 0.32 58.45 30.64 60.3 30.64
  W m1 0.32 63.3 25.64 64.75 25.64
  W m1 0.32 63.3 30.64 64.75 30.64
  # gates
  W m1 0.32 60.2 27.335 63.9 27.335
  v13 61.9 27.335
  W m3 0.4 61.9 27.335 61.9 [expr {$height-0.2}]
  ota_pin enb 61.9 $height top
  W m1 0.32 60.2 32.335 64.5 32.335
  v13 64.4 32.335
  W m3 0.4 64.4 32.335 64.4 [expr {$height-0.2}]
  ota_pin enp 64.4 $height top
  # hold side
  W m2 0.26 [ota_col $tc1 1] 26.5 65.5 26.5
  W m2 0.26 [ota_col $tc2 1] 31.5 65.5 31.5
  v23 65.5 26.5
  v23 65.5 31.5
  W m3 0.4 65.5 26.5 65.5 38.8
  v23 65.5 38.8
  W m3 0.4 67.9 38.8 67.9 [expr {$height-0.2}]
  v23 67.9 38.8
  ota_pin hold 67.9 $height top
  # switch well tie
  v13 60.5 33.25
  W m3 0.4 60.5 33.25 60.5 60.55

  # ---------------------------------------------------------------- pmos band
  R nwell 0.6 39.6 61.5 61.3
  ntap 1.0 40.3 61.0 40.8
  ntap 1.0 60.3 61.0 60.8
  ntap 1.0 40.3 1.5 60.8
  ntap 60.5 40.3 61.0 60.8
  # vbf mirror: MF1 and MF2 either side of MQ2
  # Matched folding sources around their diode keep the buffer offset, and so
  # the hold error in standby, low.
  set mf1 [mos p 2.5  42.5 16 2 2]
  set mq2 [mos p 8.0  42.5 16 2 1]
  set mf2 [mos p 11.2 42.5 16 2 2]
  W m1 0.32 2.69 58.835 15.98 58.835
  W m2 0.26 [ota_col $mf1 1] 50.5 6.08 50.5
  W m2 0.26 [ota_col $mf2 1] 50.5 14.78 50.5
  W m2 0.26 10.435 45.85 10.435 58.835
  v12 10.435 58.835
  # OTA loads: MA5 MA4 MA3 MA3 MA4 MA5, common centroid, dummy gates on vdd
  set ld [ota_row plvt 18.5 42.5 16 1 {1 0 0 0 0 1} {4 8 4} 40.55]
  W m2 0.26 21.7 50.5 22.675 50.5
  W m2 0.26 22.515 50.5 22.515 58.835
  v12 22.515 58.835
  W m2 0.26 19.935 46.5 19.935 59.505
  v12 19.935 59.505
  # MA6 drives vbp
  set ma6 [mos plvt 29.5 42.5 16 1 8]
  W m2 0.26 [ota_col $ma6 7] 50.5 37.2 50.5
  R m1 29.85 58.9 30.15 59.66
  v12 30.0 59.505
  v12 26.0 59.505
  W m2 0.26 26.0 59.505 30.0 59.505
  # hold pull-up MB6 and its mirror diode MQ6
  set mb6 [mos p 42.0 42.5 8 1 12]
  set mq6 [mos p 58.4 42.5 8 1 1]
  W m1 0.32 57.6 50.835 60.0 50.835
  W m2 0.26 [ota_col $mq6 1] 46.5 [ota_col $mq6 1] 50.835
  v12 [ota_col $mq6 1] 50.835
  set x [ota_mid $mb6 5]
  v23 $x 46.5
  W m3 0.4 $x 38.8 $x 46.5
  v23 $x 38.8
  # vdd sources to the bottom well tap
  R m1 2.4 40.7 60.1 42.0
  # folding cascodes MC1 MC2 and their bias MQ4
  set mc1 [mos p 42.0 52.5 4 0.5 2]
  set mc2 [mos p 44.5 52.5 4 0.5 2]
  set mq4 [mos p 47.0 52.5 4 0.5 2]
  W m1 0.32 42.19 56.835 48.68 56.835
  W m2 0.26 [ota_col $mq4 1] 54.5 [ota_col $mq4 1] 56.835
  v12 [ota_col $mq4 1] 56.835
  # rc: MQ4 source to the resistor
  W m1 0.32 48.8 52.14 49.65 52.14
  v12 49.5 52.14
  # bd and bo up to the cap side
  W m2 0.26 [ota_col $mc1 1] 54.5 [ota_col $mc1 1] 59.0
  W m2 0.26 [ota_col $mc2 1] 54.5 [ota_col $mc2 1] 57.8
  W m2 0.26 [ota_col $mc1 1] 59.0 88.435 59.0
  W m2 0.26 [ota_col $mc2 1] 57.8 100.5 57.8
  # vdd bus over the top well tap
  W m2 0.26 1.5 60.55 118.8 60.55
  for {set x 3.0} {$x < 60.0} {set x [expr {$x+5.0}]} { v12 $x 60.55 }
  v23 60.5 60.55

  # ---------------------------------------------------------------- bias resistor
  # RC, xhigh_po 0.35 x 6 um, body on the vss tap at its right
  box [u 68.8] [u 44.0] [u 68.8] [u 44.0]
  magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 ota_rc w 0.35 l 6 m 1 nx 1 guard 0
  set saved [units]
  units internal
  select cell ota_rc
  set bb [box values]
  select clear
  units {*}$saved
  set rx [expr {([lindex $bb 0]+[lindex $bb 2])/400.0}]
  set ry [expr {([lindex $bb 1]+[lindex $bb 3])/400.0}]
  set rt [expr {$ry+4.0}]
  set rb [expr {$ry-4.0}]
  W m2 0.26 49.5 52.14 49.5 $rt
  W m2 0.26 49.5 $rt $rx $rt
  ota_rc_tie $rx $rt $rb
  ptap 72.0 10.2 72.5 56.5

  # ---------------------------------------------------------------- buffer output
  # MB5 and MN1 MN2 beside CC to keep the bo loop short
  ptap 72.0 38.5 98.0 39.0
  set mb5 [mos n 86.0 40.0 5 0.5 14]
  ptap 85.0 46.2 98.0 46.7
  set mn1 [mos n 86.0 48.0 4 2 2]
  set mn2 [mos n 91.5 48.0 4 2 2]
  ptap 85.0 53.3 98.0 53.8
  ptap 85.0 38.5 85.5 53.8
  R m1 86.0 38.9 97.4 39.6
  R m1 86.0 46.6 96.4 47.6
  W m1 0.32 86.2 52.335 96.3 52.335
  W m2 0.26 [ota_col $mn1 1] 50.0 [ota_col $mn1 1] 52.335
  v12 [ota_col $mn1 1] 52.335
  set x [ota_col $mn1 1]
  v23 $x 59.0
  W m3 0.4 $x 52.335 $x 59.0
  v13 $x 52.335
  # bo
  W m2 0.26 [ota_col $mn2 1] 50.0 95.0 50.0
  v13 95.0 45.335
  v23 95.0 50.0
  v23 95.0 57.8
  W m3 0.4 95.0 45.335 95.0 57.8
  # hold from MB5 drains
  W m2 0.26 [ota_col $mb5 13] 42.5 98.0 42.5
  R m3 97.6 38.2 99.0 43.0
  v23 98.0 38.8
  v23 98.0 42.5

  # ---------------------------------------------------------------- mim caps
  # CH on hold, top plate hold, bottom vss
  # CH sits at the hold node next to MB5; its m4 plate drops straight onto the
  # CC bottom plate, so hold has one short wide path to both caps.
  R m3     85.0  1.0 118.0 34.0
  R mimcap 85.5  1.5 117.5 33.5
  R mimcc  86.5  2.5 116.5 32.5
  R m4     86.0  2.0 117.0 33.0
  R m4    110.0 32.5 112.0 36.3
  R m3    110.0 35.0 112.0 37.5
  v34 111.0 35.6
  # CC compensation, top plate bo, bottom hold
  R m3     98.8 37.0 117.8 56.0
  R mimcap 99.3 37.5 117.3 55.5
  R mimcc 100.3 38.5 116.3 54.5
  R m4     99.8 38.0 116.8 55.0
  R m4    100.0 54.5 101.0 58.2
  v24 100.5 57.8
  R m3 100.25 57.55 100.75 58.05

  # ---------------------------------------------------------------- supplies
  # vss pads: bottom on the tap strip, right on the CH plate
  ota_pad vss 80.0 0.0
  R m3 80.0 1.0 85.5 2.0
  v13 81.0 1.05
  ota_pad vss [expr {$width-2}] 10.0
  R m3 117.5 10.0 118.0 12.0
  # vdd pads: bottom up the spine, right on the vdd bus
  ota_pad vdd 76.0 0.0
  W m3 0.8 77.0 2.0 77.0 60.55
  v23 77.0 60.55
  ota_pad vdd [expr {$width-2}] 59.55
  v23 118.8 60.55
}

# resistor ties: top to rc, bottom to vdd
proc ota_rc_tie {rx rt rb} {
  v12 $rx $rt
  v13 $rx $rb
  W m3 0.4 $rx $rb $rx 60.55
  v23 $rx 60.55
}

# ----------------------------------------------------------------------
# FD pump
# ----------------------------------------------------------------------

# mirrored mos row
# mos paints through R, so R is wrapped for the length of the call to
# flip every shape about the row centre line (gate strap below the row).
proc fd_mos_flip {kind x0 y0 w l nf} {
  set ::fd_axis [expr {2.0*$y0 + $w}]
  rename ::R ::fd_R_upright
  proc ::R {layer x1 y1 x2 y2} {
    fd_R_upright $layer $x1 [expr {$::fd_axis - $y2}] $x2 [expr {$::fd_axis - $y1}]
  }
  set failed [catch {mos $kind $x0 $y0 $w $l $nf} d]
  rename ::R {}
  rename ::fd_R_upright ::R
  if {$failed} { error $d }
  foreach key {sy gy} { dict set d $key [expr {$::fd_axis - [dict get $d $key]}] }
  return $d
}

# tap body without cuts
proc fd_tap {type x1 y1 x2 y2} {
  R $type $x1 $y1 $x2 $y2
  R li    [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
  R m1    [expr {$x1+0.03}] [expr {$y1+0.03}] [expr {$x2-0.03}] [expr {$y2-0.03}]
}

# tap cuts
proc fd_tap_cuts {type x1 y1 x2 y2} {
  set cut [dict get {psd psc nsd nsc} $type]
  R $cut [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
  R mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
}

proc fd_tap_strip {type x1 y1 x2 y2} {
  fd_tap      $type $x1 $y1 $x2 $y2
  fd_tap_cuts $type $x1 $y1 $x2 $y2
}

# dummy finger at a row end
# Outer column and gate are tied in li to the tap strip under the row.
# The diffusion column shared with the row is 0.31 wide, not 0.29, so
# the dummy poly keeps 0.21 to the gate bar of the row.
proc fd_dummy {side dif dc g x0 lt y0 w l} {
  set sd 0.29
  set yb [expr {$y0+$w}]
  if {$side eq "left"} {
    set px1 [expr {$x0-0.02}]
    set px0 [expr {$px1-$l}]
    set dx0 [expr {$px0-$sd}]
    set dx1 $x0
    set cx  [expr {$dx0+$sd/2.0}]
    set lc0 [expr {$cx-0.085}]
    set lc1 [expr {$px0+0.68}]
    set pc0 [expr {$px0+0.10}]
    set pc1 [expr {$px0+0.60}]
  } else {
    set px0 [expr {$x0+$lt+0.02}]
    set px1 [expr {$px0+$l}]
    set dx0 [expr {$x0+$lt}]
    set dx1 [expr {$px1+$sd}]
    set cx  [expr {$dx1-$sd/2.0}]
    set lc0 [expr {$px1-0.68}]
    set lc1 [expr {$cx+0.085}]
    set pc0 [expr {$px1-0.60}]
    set pc1 [expr {$px1-0.10}]
  }
  R $dif  $dx0 $y0 $dx1 $yb
  R poly  $px0 [expr {$y0-0.13}] $px1 [expr {$yb+0.49}]
  R $g    $px0 $y0 $px1 $yb
  R $dc   [expr {$cx-0.085}] [expr {$y0+0.06}]  [expr {$cx+0.085}] [expr {$yb-0.06}]
  R li    [expr {$cx-0.085}] [expr {$y0-0.89}]  [expr {$cx+0.085}] [expr {$yb+0.405}]
  R pc    $pc0               [expr {$yb+0.235}] $pc1               [expr {$yb+0.405}]
  R li    $lc0               [expr {$yb+0.235}] $lc1               [expr {$yb+0.405}]
}

# current-source array
# Rows of nf fingers in one orientation, a tap strip under every row
# and a tap ring. Drains gather on an m2 riser at the left end (toward
# the switches), gates on an m2 riser at the right end (toward the
# filter resistor). Even columns are the source.
proc fd_array {kind nrows nf w l pitch xleft ybase} {
  switch $kind {
    p {set dif pdiff; set dc pdiffc; set g pmos; set tap nsd}
    n {set dif ndiff; set dc ndiffc; set g nmos; set tap psd}
  }
  set sd     0.29
  set lt     [expr {$nf*$l + ($nf+1)*$sd}]
  set xdrain [expr {$xleft+1.2}]
  set x0     [expr {$xleft+1.8+$sd+0.02+$l}]
  set xgate  [expr {$x0+$lt+$l+$sd+0.02+0.6}]
  set xright [expr {$xgate+1.2}]
  set rows {}
  for {set k 0} {$k < $nrows} {incr k} {
    set y0 [expr {$ybase + $k*$pitch}]
    set d  [mos $kind $x0 $y0 $w $l $nf]
    fd_dummy left  $dif $dc $g $x0 $lt $y0 $w $l
    fd_dummy right $dif $dc $g $x0 $lt $y0 $w $l
    set cols [dict get $d cols]
    set dy   [dict get $d dy]
    set gy   [dict get $d gy]
    # drain strap to the left riser
    R m2 [expr {$xdrain-0.2}] [expr {$dy-0.13}] [lindex $cols 1] [expr {$dy+0.13}]
    # gate strap to the right riser
    R m1 [expr {[lindex $cols end]-0.3}] [expr {$gy-0.16}] [expr {$xgate+0.13}] [expr {$gy+0.16}]
    v12 $xgate $gy
    lappend rows [list $y0 $dy $gy]
  }
  # tap strips and ring
  for {set k 0} {$k <= $nrows} {incr k} {
    set ys [expr {$ybase + $k*$pitch - 0.95}]
    fd_tap_strip $tap $xleft $ys $xright [expr {$ys+0.6}]
    if {$k < $nrows} {
      set c0 [expr {$ys+0.6+0.3}]
      set c1 [expr {$ys+$pitch-0.3}]
      foreach xc [list $xleft [expr {$xright-0.6}]] {
        fd_tap      $tap $xc $ys [expr {$xc+0.6}] [expr {$ys+$pitch+0.6}]
        fd_tap_cuts $tap $xc $c0 [expr {$xc+0.6}] $c1
      }
    }
  }
  # risers
  set dy0 [lindex $rows 0 1];  set dyn [lindex $rows end 1]
  set gy0 [lindex $rows 0 2];  set gyn [lindex $rows end 2]
  W m2 0.4 $xdrain $dy0 $xdrain $dyn
  W m2 0.4 $xgate  $gy0 $xgate  $gyn
  return [dict create xdrain $xdrain xgate $xgate xright $xright rows $rows \
      ybottom [expr {$ybase-0.95}] ytop [expr {$ybase+$nrows*$pitch-0.35}]]
}

# filter resistor, xhigh_po 0.35 x 40 with guard ring, centred on x y
proc fd_resistor {name x y angle} {
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name \
      w 0.35 l 40 m 1 nx 1 guard 1 full_metal 1
  select cell $name
  if {$angle != 0} { rotate $angle; select cell $name }
  set bb [box values]
  set hx [expr {([lindex $bb 2]-[lindex $bb 0])/2}]
  set hy [expr {([lindex $bb 3]-[lindex $bb 1])/2}]
  move to [expr {[u $x]-$hx}] [expr {[u $y]-$hy}]
  select clear
}

# signal pin and supply pad
proc fd_pin {net x y} {
  R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  label $net c m3
  port make
}
proc fd_pad {net x1 y1} {
  R m3 $x1 $y1 [expr {$x1+2.0}] [expr {$y1+2.0}]
  label $net c m3
  port make
}

# region
proc det_fd {} {
  # outline
  set width    121.0
  set height    82.4
  set ymirror   34.0
  set xarray    17.0

  # current sources
  # MFP 64 x 10/5 in 4 rows, MFN 64 x 2/8 in 8 rows: one finger
  # orientation and end dummies keep the UP/DN current mismatch, and
  # with it the static phase error, low.
  set mfp [fd_array p 4 16 10.0 5.0 11.7 $xarray [expr {$ymirror+1.25}]]
  set mfn [fd_array n 8  8  2.0 8.0  3.7 $xarray [expr {$ymirror+0.05-8*3.7}]]
  set xp  [dict get $mfp xright]
  set xn  [dict get $mfn xright]
  R nwell [expr {$xarray-0.18}] $ymirror [expr {$xp+0.25}] [expr {[dict get $mfp ytop]+0.2}]

  # steering switches
  # P set above the mirror line, N set below it, sources facing: sfp
  # and sfn stay a few um long, so little charge is shared at each
  # switch event (low reference spur).
  # Order dump, hold, fd: fd sits at the block edge and leaves without
  # crossing a gate wire.
  set centres  {5.0   9.0    13.0}
  set pgates   {fdnb  fdact  fupb}
  set ngates   {fup   fdidle fdn}
  set ypwire   {41.5  43.5   45.5}
  set ynwire   {24.5  26.5   28.5}
  set xhold    11.0
  set xfd      15.0
  set xvss      2.4
  set xlink    16.0
  set y0p [expr {$ymirror+0.85}]
  set y0n [expr {$ymirror-0.85-2.0}]
  set psw {}
  set nsw {}
  foreach xc $centres {
    lappend psw [mos         phvt [expr {$xc-1.025}] $y0p 4.0 0.15 4]
    lappend nsw [fd_mos_flip n    [expr {$xc-1.325}] $y0n 2.0 0.30 4]
  }
  set sfpy [dict get [lindex $psw 0] sy]
  set sfny [dict get [lindex $nsw 0] sy]
  set dyp  [dict get [lindex $psw 0] dy]
  set dyn  [dict get [lindex $nsw 0] dy]
  set gyp  [dict get [lindex $psw 0] gy]
  set gyn  [dict get [lindex $nsw 0] gy]

  # sfp and sfn
  set xdp [dict get $mfp xdrain]
  set xdn [dict get $mfn xdrain]
  W m1 0.32 [expr {[dict get [lindex $psw 0] x0]+0.16}] $sfpy $xlink $sfpy
  W m1 0.32 [expr {[dict get [lindex $nsw 0] x0]+0.16}] $sfny $xlink $sfny
  v12 $xlink $sfpy
  v12 $xlink $sfny
  W m2 0.26 $xlink $sfpy $xdp $sfpy
  W m2 0.26 $xlink $sfny $xdn $sfny
  W m2 0.4  $xdp $sfpy $xdp [lindex [dict get $mfp rows] 0 1]
  W m2 0.4  $xdn $sfny $xdn [lindex [dict get $mfn rows] end 1]

  # switch taps and well
  set yntap [expr {$gyp+0.815}]
  set yptap [expr {$gyn-0.815}]
  fd_tap_strip nsd 3.3                   [expr {$yntap-0.3}] [expr {$xarray-0.4}] [expr {$yntap+0.3}]
  fd_tap       nsd [expr {$xarray-0.5}]  [expr {$yntap-0.3}] [expr {$xarray+0.3}] [expr {$yntap+0.3}]
  fd_tap_strip psd 1.9                   [expr {$yptap-0.3}] [expr {$xarray-0.4}] [expr {$yptap+0.3}]
  fd_tap       psd [expr {$xarray-0.5}]  [expr {$yptap-0.3}] [expr {$xarray+0.3}] [expr {$yptap+0.3}]
  R nwell 3.0 $ymirror [expr {$xarray+0.3}] [expr {$gyp+1.3}]

  # dump drains to their rails
  W m2 0.26 [expr {$xvss-0.14}] $dyp [lindex [dict get [lindex $psw 0] cols] 1] $dyp
  v23 $xvss $dyp
  v23 5.0 $dyn
  W m3 0.4 5.0 $dyn 5.0 $yntap
  v13 5.0 $yntap

  # hold and fd drops to the bottom pins
  foreach k {1 2} xdrop [list $xhold $xfd] {
    foreach dev [list [lindex $psw $k] [lindex $nsw $k]] dy [list $dyp $dyn] {
      W m2 0.26 [lindex [dict get $dev cols] 3] $dy [expr {$xdrop+0.14}] $dy
      v23 $xdrop $dy
    }
    W m3 0.4 $xdrop $dyp $xdrop 0.2
  }

  # gate wires: m1 across from the pin, m2 down to the strap
  foreach set [list $psw $nsw] nets [list $pgates $ngates] ys [list $ypwire $ynwire] \
      ystrap [list $gyp $gyn] {
    foreach dev $set net $nets yw $ys {
      set xg [expr {[lindex [dict get $dev cols] 0]+0.205}]
      fd_pin $net 0.2 $yw
      W m3 0.4 0.2 $yw 0.9 $yw
      v13 0.9 $yw
      W m1 0.32 0.9 $yw $xg $yw
      v12 $xg $yw
      W m2 0.32 $xg $yw $xg $ystrap
      v12 $xg $ystrap
    }
  }
  # vss shield under the hold drop where it crosses the fdn wire
  R m2 [expr {$xhold-0.45}] [expr {[lindex $ynwire 2]-0.5}] [expr {$xhold+0.45}] [expr {$yptap+0.16}]
  v12 $xhold $yptap

  # filter resistors
  # Filtered end on the gate riser: vbpf and vbnf are a few um long,
  # the long runs are on the unfiltered vbp and ib_pump side.
  set xgp  [dict get $mfp xgate]
  set xgn  [dict get $mfn xgate]
  set xrfp 118.0
  set yrfp  55.5
  set xrfn [expr {$xgn-21.0}]
  set yrfn   2.0
  fd_resistor rfp $xrfp $yrfp 0
  fd_resistor rfn $xrfn $yrfn 90
  v12 $xrfp [expr {$yrfp+21.0}]
  W m2 0.4 $xgp [expr {$yrfp+21.0}] $xrfp [expr {$yrfp+21.0}]
  v13 $xrfp [expr {$yrfp-21.0}]
  W m3 0.4 $xrfp [expr {$yrfp-21.0}] $xrfp 0.2
  v12 $xgn $yrfn
  W m2 0.4 $xgn $yrfn $xgn [lindex [dict get $mfn rows] 0 2]
  v13 [expr {$xrfn-21.0}] $yrfn
  W m3 0.4 [expr {$xrfn-21.0}] $yrfn [expr {$xrfn-21.0}] 0.2

  # guard rings to vss
  foreach xb {70.0 95.0} {
    R li $xb [expr {$yrfn+0.7}] [expr {$xb+0.5}] [expr {[dict get $mfn ybottom]+0.3}]
  }
  set ylink [expr {[dict get $mfn ytop]-0.3}]
  W m1 0.4 [expr {$xn-0.3}] $ylink [expr {$xrfp-0.74}] $ylink
  R li   [expr {$xrfp-0.9}]   [expr {$ylink-0.2}]   [expr {$xrfp-0.58}]  [expr {$ylink+0.2}]
  R mcon [expr {$xrfp-0.825}] [expr {$ylink-0.085}] [expr {$xrfp-0.655}] [expr {$ylink+0.085}]

  # supplies and pins
  set ytopstrip [expr {[dict get $mfp ytop]-0.3}]
  foreach xv {40.0 90.0} {
    fd_pad vdd [expr {$xv-1.0}] [expr {$height-2.0}]
    v13 $xv $ytopstrip
  }
  fd_pad vdd [expr {$width-2.0}] 78.6
  W m3 0.4 [expr {$xp-0.3}] 79.6 [expr {$width-1.0}] 79.6
  v13 [expr {$xp-0.3}] 79.6
  fd_pad vss [expr {$xvss-1.0}] [expr {$height-2.0}]
  W m3 0.6 $xvss $yptap $xvss [expr {$height-1.0}]
  v13 $xvss $yptap
  fd_pad vss [expr {$width-2.0}] 12.0
  W m1 0.4 [expr {$xn-0.3}] 13.0 [expr {$width-1.0}] 13.0
  v13 [expr {$width-1.0}] 13.0

  fd_pin hold    $xhold               0.2
  fd_pin fd      $xfd                 0.2
  fd_pin ib_pump [expr {$xrfn-21.0}]  0.2
  fd_pin vbp     $xrfp                0.2
}

# ----------------------------------------------------------------------
# MIM array
# ----------------------------------------------------------------------
# CX (m3_1) under CXS (m3_2) in each of 11 units: fd on metal3 and metal5,
# x on the metal4 plate between them, so x is shielded by fd on both
# sides. A strip on the left joins metal3 to metal5 through metal4 islands.
proc det_mim {} {
  set pitch  31.5
  set left   4.0
  set units  {{0 0} {1 0} {2 0} {3 0} {0 1} {1 1} {2 1} {3 1} {0 2} {1 2} {2 2}}
  foreach unit $units {
    lassign $unit col row
    set x [expr {$left + 1.0 + $col*$pitch}]
    set y [expr {2.0 + $row*$pitch}]
    R mimcap  $x $y [expr {$x+30}] [expr {$y+30}]
    R mimcc   [expr {$x+0.5}] [expr {$y+0.5}] [expr {$x+29.5}] [expr {$y+29.5}]
    R mimcap2 $x $y [expr {$x+30}] [expr {$y+30}]
    R mim2cc  [expr {$x+0.5}] [expr {$y+0.5}] [expr {$x+29.5}] [expr {$y+29.5}]
  }
  set w [expr {$left + 4*$pitch + 2.5}]
  set h [expr {3*$pitch + 2.5}]
  R m3 0 0 $w $h
  R m4 [expr {$left+0.5}] 1.0 [expr {$w-1.0}] [expr {$h-1.0}]
  R m5 0 0 $w $h

  # metal3 to metal5 strip
  for {set y 3.0} {$y < $h-3.0} {set y [expr {$y+8.0}]} {
    R m4   0.4 $y 3.3 [expr {$y+2.3}]
    R via3 0.6 [expr {$y+0.3}] 1.0 [expr {$y+2.0}]
    R via4 1.6 [expr {$y+0.3}] 2.9 [expr {$y+2.0}]
  }
  return [list w $w h $h]
}

# ----------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------
# Floor plan: the MIM array at the bottom, the PD pump and the OTA side by
# side above it, the buffers and the FD pump on top. The reference and
# divided clocks stay in the upper left, between the buffers and the PD
# switches. cp, fd, x and hold run in the channel between the PD pump and
# the OTA and never cross a clock, so they need no shield; fd and hold
# cross only the standby enables, which hold still while the loop pumps.

# region origins
set origin(mim) {0.0   0.0}
set origin(pd)  {0.0   107.0}
set origin(ota) {116.0 107.0}
set origin(fd)  {116.0 182.0}
set origin(dig) {59.0  187.0}

proc top_place {region} {
  lassign $::origin($region) x y
  box [u $x] [u $y] [u $x] [u $y]
  getcell det_$region child 0 0
  identify x$region
}

# a net in a channel: m3 verticals at the given x, joined by an m4 track
proc top_jog {y_track args} {
  set xs {}
  foreach {x y} $args {
    W m3 0.3 $x $y $x $y_track
    v34 $x $y_track
    lappend xs $x
  }
  W m4 0.3 [tcl::mathfunc::min {*}$xs] $y_track [tcl::mathfunc::max {*}$xs] $y_track
}

# a pin on a region's side edge: m4 stub from the pin to a channel track
proc top_stub {x_pin y x_track} {
  v34 $x_pin $y
  v34 $x_track $y
  W m4 0.3 $x_pin $y $x_track $y
}

proc top_label {net layer x1 y1 x2 y2} {
  R $layer $x1 $y1 $x2 $y2
  box [u $x1] [u $y1] [u $x2] [u $y2]
  label $net c $layer
  port make
}

proc top_probe {net layer x y} {
  box [u $x] [u $y] [u $x] [u $y]
  label $net c $layer
}

proc det_top {} {
  foreach region {mim pd ota fd dig} { top_place $region }

  # ----------------------------------------------------------------
  # clocks from the buffers to the PD switches
  # ----------------------------------------------------------------
  # One track per net. Tracks stacked so that the two ends of every net
  # see the same kind of wire; refn/ref4 and din/di4 and dqn/dq4 pairs
  # differ by under 10 um.
  top_jog 176.0  91.2 187.2  67.0 172.0
  top_jog 176.7  79.2 187.2  75.8 172.0
  top_jog 177.4  88.0 187.2  69.2 172.0
  top_jog 178.1  64.0 187.2  73.6 172.0
  top_jog 178.8  67.2 187.2  71.4 172.0
  top_jog 179.5  76.0 187.2  78.0 172.0

  # standby enables to the OTA
  top_jog 174.5  96.3 187.2 177.9 169.3
  top_jog 175.2  98.3 187.2 180.4 169.3

  # ----------------------------------------------------------------
  # OTA to FD pump
  # ----------------------------------------------------------------
  # fd also runs down the left channel to the MIM array
  top_jog 171.0 128.5 169.3 131.0 182.2 107.0 171.0
  top_jog 171.7 183.9 169.3 127.0 182.2
  top_jog 172.4 152.74 169.3 234.0 182.2
  top_jog 173.1 156.0 169.3 176.63 182.2

  # ----------------------------------------------------------------
  # PD pump to OTA, left channel
  # ----------------------------------------------------------------
  # tracks: fd 107.0, cp 108.4, x 109.8, hold 111.2, vbp 112.6, ib_pump 114.0
  top_stub 105.8 164.1 108.4
  top_stub 116.2 144.8 108.4
  W m3 0.3 108.4 164.1 108.4 103.5
  top_stub 105.8 159.9 109.8
  top_stub 116.2 122.405 109.8
  W m3 0.3 109.8 159.9 109.8 97.75
  top_stub 105.8 162.0 111.2
  top_stub 116.2 127.335 111.2
  W m3 0.3 111.2 162.0 111.2 127.335
  top_stub 105.8 137.0 112.6
  top_stub 116.2 142.5 112.6
  W m3 0.3 112.6 137.0 112.6 142.5
  top_stub 105.8 119.0 114.0
  top_stub 116.2 129.9 114.0
  W m3 0.3 114.0 129.9 114.0 104.2

  # fd onto the MIM array's metal3
  W m3 0.3 107.0 171.0 107.0 96.5

  # x onto the MIM array's metal4 plate
  v34 109.8 97.75
  W m4 0.4 109.8 97.75 109.8 95.5

  # ----------------------------------------------------------------
  # FD controls from the buffers' row to the FD pump
  # ----------------------------------------------------------------
  # tracks: fup 107.5, fdn 109.0, fdidle 110.5, fupb 112.0, fdact 113.5, fdnb 115.0
  foreach {x y_dig y_fd} {107.5 210.2 206.5  109.0 207.8 210.5  110.5 219.8 208.5
                          112.0 212.6 227.5  113.5 215.0 225.5  115.0 217.4 223.5} {
    top_stub 105.8 $y_dig $x
    top_stub 116.2 $y_fd $x
    W m3 0.3 $x $y_dig $x $y_fd
  }

  # ----------------------------------------------------------------
  # bottom channel: ports to the left edge
  # ----------------------------------------------------------------
  # cp 103.5, ib_pump 104.2, vsense 104.9, ib_ota 105.6
  v34 108.4 103.5
  W m4 0.3 0.15 103.5 108.4 103.5
  v34 114.0 104.2
  W m4 0.3 0.15 104.2 114.0 104.2
  W m3 0.3 125.2 107.2 125.2 104.9
  v34 125.2 104.9
  W m4 0.3 0.15 104.9 125.2 104.9
  W m3 0.3 189.0 107.2 189.0 105.6
  v34 189.0 105.6
  W m4 0.3 0.15 105.6 189.0 105.6

  # ----------------------------------------------------------------
  # supplies
  # ----------------------------------------------------------------
  # rails: bottom (m4), right side (m3), top (m4)
  R m4 0.0   98.4  240.5 100.4
  R m4 0.0   100.8 243.5 102.8
  R m3 238.5 98.4  240.5 268.0
  R m3 241.5 100.8 243.5 271.0
  R m4 42.9  266.0 240.5 268.0
  R m4 42.9  269.0 243.5 271.0
  foreach {x y} {239.5 99.4  242.5 101.8  239.5 267.0  242.5 270.0} {
    foreach dx {-0.5 0.5} { v34 [expr {$x+$dx}] $y }
  }

  # PD pump pads
  W m3 1.0 3.8 108.0 3.8 101.8
  v34 3.8 101.8
  W m3 1.0 9.0 108.0 9.0 99.4
  v34 9.0 99.4

  # OTA pads
  W m3 1.0 193.0 108.0 193.0 101.8
  v34 193.0 101.8
  W m3 1.0 197.0 108.0 197.0 99.4
  v34 197.0 99.4
  R m3 234.0 117.0 240.5 119.0
  foreach dx {-0.5 0.5} { v34 [expr {235.0+$dx}] 167.55; v34 [expr {242.5+$dx}] 167.55 }
  R m4 234.5 166.8 243.5 168.3

  # FD pump pads
  R m3 235.0 194.0 240.5 196.0
  foreach dx {-0.5 0.5} { v34 [expr {236.0+$dx}] 261.6; v34 [expr {242.5+$dx}] 261.6 }
  R m4 235.5 260.85 243.5 262.35
  W m3 1.0 118.4 263.4 118.4 267.0
  v34 118.4 267.0
  foreach x {156.0 206.0} {
    W m3 1.0 $x 263.4 $x 270.0
    v34 $x 270.0
  }

  # buffer pads
  W m3 1.0 44.5 222.0 44.5 267.0
  v34 44.5 267.0
  W m3 1.0 46.9 222.0 46.9 270.0
  v34 46.9 270.0

  # ----------------------------------------------------------------
  # ports
  # ----------------------------------------------------------------
  foreach {net y} {ref 203.0 div_i 205.4 div_q 207.8 fd_en 209.4 pump_en 210.2 q2 215.0 q3 218.2 q1 219.8} {
    W m3 0.4 0.2 $y 43.1 $y
    top_label $net m3 0.0 [expr {$y-0.2}] 0.4 [expr {$y+0.2}]
  }
  top_label cp      m4 0.0 103.35 0.4 103.65
  top_label ib_pump m4 0.0 104.05 0.4 104.35
  top_label vsense  m4 0.0 104.75 0.4 105.05
  top_label ib_ota  m4 0.0 105.45 0.4 105.75
  top_label vss     m4 0.0 98.4   0.4 100.4
  top_label vdd     m4 0.0 100.8  0.4 102.8
  top_label fd      m3 0.0 40.0   0.4 40.4

  # internal nets probed by the benches
  top_probe x     m3 109.8 130.0
  top_probe hold  m3 111.2 140.0
  top_probe vbp   m3 112.6 140.0
  top_probe fdact m3 113.5 220.0
}

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------
# Only the GDS is written; Magic's DRC is left off here, because the
# sign-off runs its own from the GDS.
drc off
foreach region {dig pd ota fd mim} {
  load det_$region -silent
  snap internal
  det_$region
}
load detector -silent
snap internal
det_top
gds write detector.gds
quit -noprompt
