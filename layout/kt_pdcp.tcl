# kt_pdcp layout: the kit's own devices in one NMOS row and one PMOS row, every net on a metal3
# track between them, and the MIMs in a row above. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/kt_pdcp.tcl
# It writes build/layout/kt_pdcp.mag, a cell for each device size, and kt_pdcp.gds.
#
# Every device gets its own pin columns on a 0.44 um grid, so the metal2 riser from a pin to its
# net's track never meets another. Sources and drains on a rail drop straight to it in metal1.
# Both plates of every MIM reach their tracks in metal4.

set pitch 0.44
set track_pitch 0.7
set quiet {feedback int_bias clamp_gate ib_pd ramp_bias int_up int_down int_replica}
set matched {{mon0 mon8} {mon0_b mon8_b} {ref0 ref8} {set0 set8} {pulse0_b pulse8_b} {hold0 hold8}
  {int_up int_replica int_down} {cmp_up cmp_replica cmp_down} {mirror_up mirror_down}}
set out [file normalize build/layout]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.gds]

# ---------------------------------------------------------------------------------------------
# devices in placement order, left to right

set sequence {}
set mims {}

proc N {name w l left gate right} { lappend ::sequence [list n $name $w $l $left $gate $right] }
proc P {name w l left gate right} { lappend ::sequence [list p $name $w $l $left $gate $right] }
proc R {name l top} { lappend ::sequence [list r $name 1.41 $l vss - $top] }
proc tie {net} { lappend ::sequence [list tie $net 0 0 - - $net] }
proc C {name side net} { lappend ::mims [list $name $side $net [llength $::sequence]] }

proc inv {name in out {wn 0.5} {wp 1}} {
  N $name.n $wn 0.15 vss $in $out
  P $name.p $wp 0.15 vdd $in $out
}
proc nor2 {name a b out} {
  N $name.na 0.5 0.15 vss $a $out
  P $name.pa 2 0.15 vdd $a $name.mid
  P $name.pb 2 0.15 $name.mid $b $out
  N $name.nb 0.5 0.15 $out $b vss
}
proc nand2 {name a b out} {
  P $name.pa 1 0.15 vdd $a $out
  N $name.na 1 0.15 $out $a $name.mid
  N $name.nb 1 0.15 $name.mid $b vss
  P $name.pb 1 0.15 $out $b vdd
}
proc nand3 {name a b c out} {
  P $name.pa 1 0.15 vdd $a $out
  N $name.na 1.5 0.15 $out $a $name.mid1
  P $name.pb 1 0.15 $out $b vdd
  N $name.nb 1.5 0.15 $name.mid1 $b $name.mid2
  P $name.pc 1 0.15 vdd $c $out
  N $name.nc 1.5 0.15 $name.mid2 $c vss
}
proc tg {name a b on on_b} {
  N $name.n 1 0.15 $a $on $b
  P $name.p 1 0.15 $a $on_b $b
}

# precharged ramp, starved discharge
proc ramp {name start bias done done_b {side 1}} {
  P $name.precharge 1 0.15 vdd $start $name.ramp
  foreach k {1 2 3 4} { N $name.src_$k 2 1 $name.ramp $bias $name.tail }
  N $name.switch 2 0.15 $name.tail $start vss
  C $name.cap $side $name.ramp
  inv $name.sense $name.ramp $done
  inv $name.out $done $done_b
}

# RC window with the trim units
proc window_ramp {name start done done_b} {
  P $name.precharge 1 0.15 vdd $start $name.ramp
  N $name.switch 1 0.15 $name.ramp $start $name.tail
  R $name.res 8 $name.tail
  for {set k 1} {$k <= 13} {incr k} { C $name.fixed_$k 1 $name.ramp }
  tg $name.sel0_1 $name.ramp $name.trim0 t0 t0_b
  C $name.unit0_1 1 $name.trim0
  C $name.unit0_2 1 $name.trim0
  foreach k {1 2} { tg $name.sel1_$k $name.ramp $name.trim1 t1 t1_b }
  foreach k {1 2 3 4} { C $name.unit1_$k 1 $name.trim1 }
  foreach k {1 2 3 4} { tg $name.sel2_$k $name.ramp $name.trim2 t2 t2_b }
  for {set k 1} {$k <= 8} {incr k} { C $name.unit2_$k 1 $name.trim2 }
  inv $name.sense $name.ramp $done
  inv $name.out $done $done_b
}

# one integrator; mirror reverses its device order
proc integrator {name out on1_b on2_b dump1_b dump2_b reset bias clamp {mirror 0}} {
  set devices [list \
    [list P $name.src_1 2 0.5 vdd $bias $name.src] \
    [list P $name.src_2 2 0.5 $name.src $bias vdd] \
    [list P $name.on_1 2 0.15 $name.src $on1_b $name.on_mid] \
    [list P $name.on_2 2 0.15 $name.on_mid $on2_b $out] \
    [list N $name.reset 0.5 0.15 $out $reset vss] \
    [list P $name.clamp 0.5 0.15 $out $clamp vss] \
    [list P $name.dump_1 1 0.15 vss $dump1_b $name.src] \
    [list P $name.dump_2 1 0.15 $name.src $dump2_b vss]]
  if {$mirror} { set devices [lreverse $devices] }
  foreach device $devices {
    lassign $device kind n w l a g b
    if {$mirror} { $kind $n $w $l $b $g $a } else { $kind $n $w $l $a $g $b }
  }
  C $name.cap 2.5 $out
}

# control inputs
tie vss
tie vdd
inv inv_standby standby standby_b
inv inv_pwin pwin pwin_b
inv inv_pump_en pump_en pump_en_b
inv inv_cal cal cal_b
nor2 nor_cal cal_b standby cal_on
inv inv_cal_on cal_on cal_on_b
nor2 nor_enable pwin_b standby enable
inv inv_enable enable enable_b
foreach bit {0 1 2 3} { inv inv_t$bit t$bit t${bit}_b }

# input stages, edge pulses and latches, mon0's and mon8's gates side by side
foreach side {0 8} { inv in$side mon$side mon${side}_b }
foreach side {0 8} { inv in${side}_buf mon${side}_b ref$side }
foreach side {0 8} { inv edge${side}_1 ref$side edge${side}_1 }
foreach k {2 3 4 5} {
  foreach side {0 8} { inv edge${side}_$k edge${side}_[expr {$k - 1}] edge${side}_$k }
}
foreach side {0 8} { inv edge${side}_6 edge${side}_5 ref${side}_late }
foreach side {0 8} { nor2 set$side mon${side}_b ref${side}_late set$side }
foreach side {0 8} { nor2 latch${side}_b set$side hold$side pulse${side}_b }
foreach side {0 8} { nor2 latch$side reset_pfd pulse${side}_b hold$side }
nor2 overlap pulse0_b pulse8_b overlap

# stale half-pair
nor2 idle hold0 hold8 idle
nor2 single overlap idle single
ramp ramp_stale single ramp_bias stale stale_b 8.5

# matched integrators: IntU and IntD mirrored about the replica, dummies at both ends
P dummy_int_p1 2 0.5 vdd vdd vdd
N dummy_int_n1 0.5 0.15 vss vss vss
integrator int_up int_up pulse0_b pulse0_b hold0 hold0 reset_int int_bias clamp_gate
integrator int_rep int_replica pulse0_b pulse8_b hold0 hold8 reset_int int_bias clamp_gate
integrator int_down int_down pulse8_b pulse8_b hold8 hold8 reset_int int_bias clamp_gate 1
N dummy_int_n2 0.5 0.15 vss vss vss
P dummy_int_p2 2 0.5 vdd vdd vdd

# comparators about the replica between dummies, steering mirrored on each side
P sub_up_on 1 0.15 vdd window_pump_b sub_up
P sub_up 1.6 1 sub_up bias_p cmp_up
N steer_up 1 0.15 mirror_up window_pump cmp_up
N dump_up 1 0.15 cmp_up window_pump_b dump
N dummy_cmp_1 1 0.5 vss vss vss
N cmp_up 1 0.5 cmp_up int_up vss
N cmp_replica 1 0.5 cmp_replica int_replica vss
N cmp_down 1 0.5 vss int_down cmp_down
N dummy_cmp_2 1 0.5 vss vss vss
N dump_down 1 0.15 dump window_pump_b cmp_down
N steer_down 1 0.15 cmp_down window_pump mirror_down
P sub_down 1.6 1 cmp_down bias_p sub_down
P sub_down_on 1 0.15 sub_down window_pump_b vdd
N steer_replica 1 0.15 feedback window cmp_replica
N dump_replica 1 0.15 cmp_replica window_b vdd

# shared dump
P dump_1 1 0.5 dump dump vdd
P dump_2 1 0.5 vdd dump dump
N dump_sink 2 1 dump ib_pd vss
tie vss
tie vdd

# pump mirrors, up and down mirrored between dummies
P up_half 4 0.15 vdd t3_b up_half
P dummy_pump_1 1 0.5 vdd vdd vdd
P up_out_2 1 0.5 up_half mirror_up vctrl
P up_out_1 1 0.5 vctrl mirror_up vdd
P up_diode_1 1 0.5 mirror_up mirror_up vdd
P down_diode_1 1 0.5 vdd mirror_down mirror_down
P down_out_1 1 0.5 vdd mirror_down sink_gate
P down_out_2 1 0.5 sink_gate mirror_down down_half
P dummy_pump_2 1 0.5 vdd vdd vdd
P down_half 4 0.15 down_half t3_b vdd

# down sink
N sink_diode_1 1 1 sink_gate sink_gate vss
N sink_diode_2 1 1 vss sink_gate sink_gate
N sink_1 1 1 vctrl sink_gate vss
N sink_2 1 1 vss sink_gate vctrl

# sequencer
nor2 busy_b overlap busy busy_b
nor2 busy busy_clear busy_b busy
ramp ramp_reset busy ramp_bias reset_done reset_done_b
window_ramp ramp_window reset_done window_done window_done_b
ramp ramp_clear window_done ramp_bias clear_done clear_done_b
nand3 reset_pfd reset_done_b enable stale_b reset_pfd
nand2 busy_clear clear_done_b enable busy_clear
nand3 reset_int window_done_b enable stale_b reset_int_early
inv reset_int_1 reset_int_early reset_int_b
inv reset_int_2 reset_int_b reset_int 1 2
nor2 window reset_done_b window_done window
inv inv_window window window_b
nor2 window_pump window_b pump_en_b window_pump
inv inv_window_pump window_pump window_pump_b
tie vss
tie vdd

# bias input, standby pull-downs and the ramp bias
N bias_diode 2 1 ib_pd ib_pd vss
N bias_off 0.5 0.15 ib_pd standby vss
N bias_sink 2 1 bias_p ib_pd vss
P bias_p 2 1 bias_p bias_p vdd
P bias_p_off 0.5 0.15 vdd standby_b bias_p
foreach k {1 2 3} { P ramp_src_$k 2 1 ramp_bias bias_p vdd }
foreach k {1 2} { N ramp_diode_$k 2 1 ramp_bias ramp_bias vss }
C ramp_cap 10 ramp_bias

# clamp reference
foreach k {1 2 3 4 5} { P knee_src_$k 2 1 knee bias_p vdd }
N knee 1 0.5 knee knee vss
P clamp_ref 1 0.15 clamp_gate clamp_gate knee
N clamp_sink 2 1 clamp_gate ib_pd vss

# pulse-control feedback
P set_src 2 1 vdd bias_p set_src
P set_on 1 0.15 set_src window_b feedback
P set_dump 1 0.15 vss window set_src
C feedback_cap 6 feedback
tg preset feedback ib_pd enable_b enable
foreach k {1 2 3} { N int_fixed_$k 2 1 int_bias ib_pd vss }
N int_ctl 2 1 int_bias feedback vss
foreach k {1 2 3 4} { P int_bias_$k 2 0.5 int_bias int_bias vdd }
P int_bias_off 0.5 0.15 vdd standby_b int_bias
tie vss
tie vdd

# calibration current, fifteen units in series
P cal_1 2 1 vdd bias_p cal_1
for {set k 2} {$k <= 14} {incr k} { P cal_$k 2 1 cal_[expr {$k - 1}] bias_p cal_$k }
P cal_15 2 1 cal_14 bias_p cal_src
P cal_on 0.5 0.15 cal_src cal_on_b vctrl
P cal_dump 0.5 0.15 cal_src cal_on vss
tie vss
tie vdd

# ports, in the schematic's order, and the edge each leaves by
set ports {mon0 left mon8 left pwin left pump_en left cal left t0 left t1 left t2 left t3 left
  ib_pd left standby left vctrl right vdd left vss left}

# ---------------------------------------------------------------------------------------------
# kit device cells, one a size

proc device_cell {kind w l} {
  set name [string map {. p} kt_pdcp_${kind}_w${w}_l${l}]
  if {[info exists ::made($name)]} { return $name }
  load $name
  switch $kind {
    n { set p [sky130::sky130_fd_pr__nfet_01v8_defaults]; dict set p botc 0; set draw nfet_01v8 }
    p { set p [sky130::sky130_fd_pr__pfet_01v8_defaults]; dict set p topc 0; set draw pfet_01v8 }
    r { set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]; set draw res_high_po_1p41 }
    c { set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]; set draw cap_mim_m3_1 }
  }
  dict set p w $w
  dict set p l $l
  dict set p guard 0
  sky130::sky130_fd_pr__${draw}_draw $p
  save $name
  set ::made($name) 1
  return $name
}

foreach device $sequence {
  lassign $device kind name w l
  if {$kind in {n p r}} { device_cell $kind $w $l }
}
foreach mim $mims { device_cell c [lindex $mim 1] [lindex $mim 1] }

load kt_pdcp
set dry 1
proc rect {layer x1 y1 x2 y2} {
  if {$::dry} { return }
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}
proc place {cell x y} {
  if {$::dry} { return }
  box values ${x}um ${y}um ${x}um ${y}um
  getcell $cell child 0 0
}

# pins of each net: x, y and the layer the riser leaves from
proc pin {net x y layer} {
  if {$net eq "-"} { return }
  dict lappend ::pins $net [list $x $y $layer]
}
proc via1_pad {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# rows: NMOS diffusion from y = n_base up, PMOS diffusion down from p_top
set rail_height 0.5
set n_base 0.9
set pins [dict create]
set column 2
set row_edge [dict create n -10 p -10]
set placed [dict create]

# first pass: x of every device, from its pin columns and the device before it in its row
foreach device $sequence {
  lassign $device kind name w l left gate right
  if {$kind eq "tie"} {
    dict set placed $name@$column [list tie [expr {$column * $pitch}]]
    lappend order $name@$column
    incr column 2
    continue
  }
  set half [expr {$kind eq "r" ? 0.705 + 0.3 : $l / 2.0 + 0.29}]
  set row [expr {$kind eq "p" ? "p" : "n"}]
  set center [expr {$column + 1}]
  while {$center * $pitch - $half < [dict get $row_edge $row] + 0.3} { incr center }
  set x [expr {$center * $pitch}]
  dict set row_edge $row [expr {max($x + $half, ($center + 1) * $pitch + 0.13)}]
  dict set placed $name [list $kind $x]
  lappend order $name
  set column [expr {$center + 2}]
}
set width [expr {($column + 2) * $pitch}]

# the tracks' count sets the PMOS row's height, so collect the pins before drawing
proc terminal {net x y strip rail_from rail_to} {
  # a rail terminal drops to its rail, any other goes to its pin column
  if {$net eq $::rail_net} {
    rect metal1 [expr {$strip - 0.115}] $rail_from [expr {$strip + 0.115}] $rail_to
  } elseif {$net ne "-"} {
    rect metal1 [expr {min($x, $strip) - 0.13}] [expr {$::yc - 0.16}] [expr {max($x, $strip) + 0.13}] [expr {$::yc + 0.16}]
    via1_pad $x $::yc
    pin $net $x $::yc metal2
  }
}

proc draw_devices {p_top} {
  global sequence placed order pitch n_base rail_height pins
  set pins [dict create]
  foreach device $sequence key $order {
    lassign $device kind name w l left gate right
    lassign [dict get $placed $key] kind x
    switch $kind {
      tie {
        set y [expr {$right eq "vss" ? $rail_height / 2 : $p_top + 0.65}]
        via1_pad $x $y
        pin $right $x $y metal2
      }
      n {
        place [device_cell n $w $l] $x [expr {$n_base + $w / 2.0 + 0.155}]
        set strip [expr {$l / 2.0 + 0.145}]
        set ::rail_net vss
        set ::yc [expr {$n_base + $w / 2.0}]
        terminal $left [expr {$x - $pitch}] $::yc [expr {$x - $strip}] [expr {$rail_height - 0.05}] [expr {$n_base + 0.05}]
        terminal $right [expr {$x + $pitch}] $::yc [expr {$x + $strip}] [expr {$rail_height - 0.05}] [expr {$n_base + 0.05}]
        set yg [expr {$n_base + $w + 0.4}]
        via1_pad $x $yg
        pin $gate $x $yg metal2
      }
      p {
        place [device_cell p $w $l] $x [expr {$p_top - $w / 2.0 - 0.18}]
        set strip [expr {$l / 2.0 + 0.145}]
        set ::rail_net vdd
        set ::yc [expr {$p_top - $w / 2.0}]
        terminal $left [expr {$x - $pitch}] $::yc [expr {$x - $strip}] [expr {$p_top - 0.05}] [expr {$p_top + 0.45}]
        terminal $right [expr {$x + $pitch}] $::yc [expr {$x + $strip}] [expr {$p_top - 0.05}] [expr {$p_top + 0.45}]
        set yg [expr {$p_top - $w - 0.445}]
        via1_pad $x $yg
        pin $gate $x $yg metal2
      }
      r {
        # poly resistor 0.48 um clear of the tap
        set y [expr {$n_base + 0.2 + 6.08}]
        place [device_cell r $w $l] $x $y
        rect metal1 [expr {$x - 0.3}] [expr {$rail_height - 0.05}] [expr {$x + 0.3}] [expr {$y - 6.0}]
        via1_pad [expr {$x + $pitch}] [expr {$y + 5.0}]
        pin $right [expr {$x + $pitch}] [expr {$y + 5.0}] metal2
      }
    }
  }
}

# MIM row above the PMOS row. Caps of one net and size form a group at or after the device that
# followed them in the list: one metal3 sheet under the group ties the bottom plates, a metal4 strap
# over it ties the top plates, and each takes one riser, so a unit adds no wire of its own.
proc draw_mims {y_mim} {
  global mims order placed
  set edge [expr {[lindex [dict get $placed [lindex $order 0]] 1] + 2.0}]
  set groups {}
  foreach mim $mims {
    lassign $mim name side net anchor
    if {[llength $groups] && [lindex $groups end 0] eq $net && [lindex $groups end 1] == $side} {
      lset groups end 3 [expr {[lindex $groups end 3] + 1}]
    } else {
      lappend groups [list $net $side $anchor 1]
    }
  }
  foreach group $groups {
    lassign $group net side anchor count
    set anchor_x [lindex [dict get $placed [lindex $order [expr {min($anchor, [llength $order] - 1)}]]] 1]
    # metal3 of another group within 1.34 um of a capm is unrelated to it (capm.11)
    set first [expr {max($anchor_x, $edge + 1.2 + 0.5 + $side / 2.0 + 0.93)}]
    set y [expr {$y_mim + $side / 2.0 + 0.2}]
    set top [expr {$y_mim + $side + 0.4}]
    set strap [expr {$top + 0.5}]
    for {set k 0} {$k < $count} {incr k} {
      set x [expr {$first + $k * ($side + 1.86)}]
      place [device_cell c $side $side] $x $y
      rect metal4 [expr {$x - 0.67}] $y [expr {$x - 0.33}] [expr {$strap + 0.17}]
    }
    set left [expr {$first - $side / 2.0 - 0.93}]
    set edge [expr {$x + $side / 2.0 + 0.93}]
    rect metal3 $left $y_mim $edge $top
    rect metal4 [expr {$left - 0.67}] [expr {$strap - 0.17}] [expr {$x - 0.33}] [expr {$strap + 0.17}]
    pin $net [expr {$left - 0.5}] $strap metal4
    pin vss [expr {$x + $side / 2.0 + 0.67}] $y metal4
  }
  return $edge
}

# ---------------------------------------------------------------------------------------------
# tracks: each net one metal3 track over the span of its pins, packed from the left

proc assign_tracks {} {
  global pins ports width track_ends
  set spans {}
  dict for {net list} $pins {
    set xs [lmap p $list {lindex $p 0}]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {[dict exists $ports $net] && $net ni {vdd vss}} {
      if {[dict get $ports $net] eq "left"} { set low 0.2 } else { set high [expr {$width - 0.2}] }
    }
    lappend spans [list $net $low $high]
  }
  # the comparator's matched nets run the same length over the same stretch
  foreach group $::matched {
    set members [lmap net $group {lsearch -index 0 $spans $net}]
    set low [tcl::mathfunc::min {*}[lmap k $members {lindex $spans $k 1}]]
    set high [tcl::mathfunc::max {*}[lmap k $members {lindex $spans $k 2}]]
    foreach k $members net $group { lset spans $k [list $net $low $high] }
  }
  # A quiet net keeps the tracks on either side empty over its span, because a full-swing track
  # beside feedback, say, kicked it to its floor every window.
  set track_ends {}
  set guard_ends {}
  set tracks [dict create]
  foreach span [lsort -real -index 1 $spans] {
    lassign $span net low high
    set quiet [expr {$net in $::quiet}]
    set index 0
    while 1 {
      while {[llength $track_ends] < $index + 2} { lappend track_ends -100; lappend guard_ends -100 }
      set free [expr {[lindex $track_ends $index] + 0.8 <= $low && [lindex $guard_ends $index] <= $low}]
      if {$quiet && $free} {
        foreach side [list [expr {$index - 1}] [expr {$index + 1}]] {
          if {$side >= 0 && [lindex $track_ends $side] + 0.8 > $low} { set free 0 }
        }
      }
      if {$free} { break }
      incr index
    }
    lset track_ends $index $high
    if {$quiet} {
      foreach side [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$side >= 0} { lset guard_ends $side [expr {max([lindex $guard_ends $side], $high + 0.8)}] }
      }
    }
    dict set tracks $net [list $index $low $high]
  }
  # trailing tracks that hold nothing
  while {[lindex $track_ends end] < 0} { set track_ends [lrange $track_ends 0 end-1] }
  return $tracks
}

set dry 1
draw_devices 30
draw_mims 32
set tracks [assign_tracks]
set track_count [llength $track_ends]
# tracks start above the tallest NMOS gate pad, so a gate's two risers add to the same length
set track_base 3.8
set p_top [expr {max(19.2, $track_base + $track_count * $track_pitch + 0.5)}]
set y_mim [expr {$p_top + 1.6}]

set dry 0
draw_devices $p_top
set mim_edge [draw_mims $y_mim]
set width [expr {max($width, $mim_edge + 1.0)}]

# risers, metal2 from the transistors and metal4 from the MIMs
dict for {net list} $pins {
  lassign [dict get $tracks $net] index low high
  set y [expr {$track_base + $index * $track_pitch}]
  # track ends 0.09 um past a via3 (via3.5)
  rect metal3 [expr {$low - 0.25}] [expr {$y - 0.17}] [expr {$high + 0.25}] [expr {$y + 0.17}]
  foreach p $list {
    lassign $p x yp layer
    if {$layer eq "metal2"} {
      # a short riser takes the pads' width, so no notch is left between them
      set half [expr {abs($y - $yp) < 1.0 ? 0.14 : 0.07}]
      rect metal2 [expr {$x - $half}] [expr {min($y, $yp)}] [expr {$x + $half}] [expr {max($y, $yp)}]
      rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
      rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    } else {
      rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$yp + 0.17}]
      rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
  }
  # every net of the block's own level is named on its track
  if {[string first . $net] < 0 && $net ni {vdd vss}} {
    box values [expr {$low}]um [expr {$y - 0.1}]um [expr {$low + 0.1}]um [expr {$y + 0.1}]um
    label $net c metal3
  }
}

# rails: substrate taps under vss, n-well taps under vdd
rect psubdiff 0 0 $width $rail_height
rect psubdiffcont 0.2 0.165 [expr {$width - 0.2}] 0.335
rect locali 0.1 0.085 [expr {$width - 0.1}] 0.415
rect viali 0.2 0.165 [expr {$width - 0.2}] 0.335
rect metal1 0 0 $width $rail_height
set rail_low [expr {$p_top + 0.4}]
set rail_high [expr {$p_top + 0.9}]
rect nwell 0 [expr {$p_top - 4.9}] $width [expr {$p_top + 1.1}]
rect nsubdiff 0.3 $rail_low [expr {$width - 0.3}] $rail_high
rect nsubdiffcont 0.5 [expr {$rail_low + 0.165}] [expr {$width - 0.5}] [expr {$rail_low + 0.335}]
rect locali 0.1 [expr {$rail_low + 0.085}] [expr {$width - 0.1}] [expr {$rail_low + 0.415}]
rect viali 0.2 [expr {$rail_low + 0.165}] [expr {$width - 0.2}] [expr {$rail_low + 0.335}]
rect metal1 0 $rail_low $width $rail_high

# ports on metal in the top cell, in the schematic's order
set index 1
foreach {net edge} $ports {
  switch $net {
    vss { set y [expr {$rail_height / 2}]; set layer metal1; set x 0.1 }
    vdd { set y [expr {$p_top + 0.65}]; set layer metal1; set x 0.1 }
    default {
      set y [expr {$track_base + [lindex [dict get $tracks $net] 0] * $track_pitch}]
      set layer metal3
      set x [expr {$edge eq "left" ? 0.1 : $width - 0.3}]
    }
  }
  box values ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
  label $net c $layer
  port make $index
  incr index
}

puts "kt_pdcp: [format %.1f $width] by [format %.1f [expr {$y_mim + 11}]] um, $track_count tracks"
save kt_pdcp
gds write kt_pdcp.gds
quit -noprompt
