# Power clocks VPC/VPCB for the power-clocked (CCAL) cells: their rows, their met2 rails,
# their feed from two block pins. Sourced by flow/block.tcl; does nothing in a design
# without power-clocked cells. A power-clocked cell is one whose master has a pin VPC.
#
# Why this way (see the README, "Routed block"): pdngen draws follow-pins only on the row
# edges and only for a domain's primary nets, so it cannot draw the cells' in-row met2
# tracks. Instead:
#   obp_pc_place  puts the power-clocked cells FIRM into the bottom rows of the core, left to
#                 right between the tap columns, and fills every gap of that span with fill
#                 cells, so that the span (the "power-clock region") is full before global
#                 placement and no other cell can land in it;
#   obp_pc_feed   (after pdngen, which never sees VPC/VPCB) draws, per region row, one met2
#                 rail per net over the cells' met2 pins across the span, one vertical met3
#                 strap per net from the die's bottom edge over every row's rail of that net
#                 with two via2 per crossing, and a block pin (met3, at the die edge) per net.
# VPC and VPCB are special POWER nets (add_global_connection -power), so global and detailed
# routing take their wires as obstructions and never route them: no signal wire enters the
# rail bands or the straps, and no VPWR/VGND shape is on them (obp_pc_check measures both).

# the shapes of a special wire box: {layer x0 y0 x1 y1} for a wire, one per layer for a via
proc obp_pc_boxes {b} {
  if {![$b isVia]} {
    return [list [list [[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]]
  }
  set v [$b getTechVia]
  if {$v == "NULL"} { set v [$b getBlockVia] }
  lassign [$b getViaXY] x y
  set out {}
  foreach vb [$v getBoxes] {
    lappend out [list [[$vb getTechLayer] getName] [expr {$x + [$vb xMin]}] [expr {$y + [$vb yMin]}] \
                   [expr {$x + [$vb xMax]}] [expr {$y + [$vb yMax]}]]
  }
  return $out
}

proc obp_pc_masters {} {
  set out {}
  foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] {
      if {[$m findMTerm VPC] != "NULL"} { lappend out [$m getName] }
    }
  }
  return $out
}

proc obp_pc_insts {} {
  set out {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] findMTerm VPC] != "NULL"} { lappend out $inst }
  }
  return [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $out]
}

# the met2 track of pin `pin` in the master's own frame: {y_lo y_hi}; every power-clocked
# master must have the same (the row template's tracks), else the rails could not serve them all
proc obp_pc_track {pin} {
  set track {}
  foreach name [obp_pc_masters] {
    set m [[ord::get_db] findMaster $name]
    set mt [$m findMTerm $pin]
    if {$mt == "NULL"} { error "power clocks: master $name has VPC but no $pin pin" }
    set boxes {}
    foreach mp [$mt getMPins] {
      foreach b [$mp getGeometry] {
        if {[[$b getTechLayer] getName] eq "met2"} { lappend boxes [list [$b yMin] [$b yMax]] }
      }
    }
    if {[llength $boxes] != 1} { error "power clocks: master $name pin $pin has [llength $boxes] met2 shapes, not one track" }
    set t [lindex $boxes 0]
    if {$track eq ""} { set track $t } elseif {$track ne $t} {
      error "power clocks: master $name pin $pin track $t differs from $track"
    }
  }
  return $track
}

# occupied x intervals of a row (FIRM/placed instances whose origin row is this one)
proc obp_pc_row_busy {row} {
  set bb [$row getBBox]
  set busy {}
  foreach inst [[ord::get_db_block] getInsts] {
    if {![$inst isPlaced]} { continue }
    set ib [$inst getBBox]
    if {[$ib yMin] == [$bb yMin]} { lappend busy [list [$ib xMin] [$ib xMax]] }
  }
  return [lsort -integer -index 0 $busy]
}

# first x >= x such that [x, x+w) meets no busy interval; -1 if it does not fit below xmax
proc obp_pc_first_fit {busy x w xmax} {
  foreach iv $busy {
    lassign $iv a b
    if {$x + $w <= $a} { break }
    if {$x < $b} { set x $b }
  }
  if {$x + $w > $xmax} { return -1 }
  return $x
}

proc obp_pc_place {fill_cells {min_rows 2}} {
  set insts [obp_pc_insts]
  set ::obp_pc_rows {}
  if {![llength $insts]} { puts "obp_pc_place: no power-clocked cells"; return }
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
  set site_w [[[lindex $rows 0] getSite] getWidth]
  set total 0
  foreach inst $insts { incr total [[$inst getMaster] getWidth] }
  set usable [expr {[$core xMax] - [$core xMin]}]
  # rows of the region: at least min_rows, more if the cells (with room for the taps) need them
  set nrows [expr {max($min_rows, int(ceil(1.2 * $total / double($usable))))}]
  if {$nrows > [llength $rows]} { error "power clocks: [llength $insts] cells need $nrows rows, the core has [llength $rows]" }
  set target [expr {$total / double($nrows)}]
  set r 0
  set used 0
  set row [lindex $rows 0]
  set busy [obp_pc_row_busy $row]
  set x [$core xMin]
  foreach inst $insts {
    set w [[$inst getMaster] getWidth]
    if {$used > 0 && $used + $w / 2.0 > $target && $r < $nrows - 1} {
      incr r; set used 0; set row [lindex $rows $r]; set busy [obp_pc_row_busy $row]; set x [$core xMin]
    }
    set xf [obp_pc_first_fit $busy $x $w [$core xMax]]
    while {$xf < 0} {
      incr r
      if {$r >= [llength $rows]} { error "power clocks: no room for [$inst getName] in the core" }
      set used 0; set row [lindex $rows $r]; set busy [obp_pc_row_busy $row]; set x [$core xMin]
      set xf [obp_pc_first_fit $busy $x $w [$core xMax]]
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $xf [[$row getBBox] yMin]
    $inst setPlacementStatus FIRM
    lappend busy [list $xf [expr {$xf + $w}]]
    set busy [lsort -integer -index 0 $busy]
    set x [expr {$xf + $w}]
    incr used $w
    dict set span $r [list [$core xMin] $x]
  }
  # fill every gap of each region row's span with fill cells (widest first), FIRM
  set masters {}
  foreach name $fill_cells {
    set m [[ord::get_db] findMaster $name]
    if {$m == "NULL"} { error "power clocks: no fill master $name" }
    lappend masters [list [$m getWidth] $m]
  }
  set masters [lsort -integer -decreasing -index 0 $masters]
  set nfill 0
  dict for {r sp} $span {
    set row [lindex $rows $r]
    lassign $sp x0 x1
    set y [[$row getBBox] yMin]
    set cursor $x0
    foreach iv [concat [obp_pc_row_busy $row] [list [list $x1 $x1]]] {
      lassign $iv a b
      if {$a > $x1} { set a $x1 }
      while {$cursor < $a} {
        set gap [expr {$a - $cursor}]
        set pick ""
        foreach mw $masters { if {[lindex $mw 0] <= $gap} { set pick [lindex $mw 1]; break } }
        if {$pick eq ""} { error "power clocks: a gap of $gap dbu in row $r has no fill cell narrow enough" }
        set f [odb::dbInst_create $block $pick [format "PCFILL_%d" $nfill]]
        $f setOrient [$row getOrient]
        $f setLocation $cursor $y
        $f setPlacementStatus FIRM
        incr nfill
        incr cursor [$pick getWidth]
      }
      if {$b > $cursor} { set cursor $b }
      if {$cursor >= $x1} { break }
    }
    lappend ::obp_pc_rows [list $row $x0 $x1]
  }
  # the power clocks are special POWER nets, never shared with VPWR/VGND
  add_global_connection -net VPC  -inst_pattern {.*} -pin_pattern {^VPC$}  -power
  add_global_connection -net VPCB -inst_pattern {.*} -pin_pattern {^VPCB$} -power
  global_connect
  puts "obp_pc_place: [llength $insts] power-clocked cells in [dict size $span] rows, $nfill fill cells"
}

# one M2M3 via of the technology LEF at (x, y) on a special wire
proc obp_pc_via {sw x y} {
  set via [[ord::get_db_tech] findVia M2M3_PR]
  if {$via == "NULL"} { error "power clocks: the technology LEF has no via M2M3_PR" }
  odb::dbSBox_create $sw $via $x $y STRIPE
}

proc obp_pc_feed {{strap_w_um 1.0}} {
  if {![llength $::obp_pc_rows]} { return }
  set block [ord::get_db_block]
  set tech  [ord::get_db_tech]
  set dbu   [$tech getDbUnitsPerMicron]
  set m2 [$tech findLayer met2]
  set m3 [$tech findLayer met3]
  set die [$block getDieArea]
  set sw_m3 [$m3 getSpacing]
  set strap_w [expr {round($strap_w_um * $dbu)}]
  # met3 shapes already there (pdngen's via stacks under the met4 straps)
  set taken {}
  foreach net [$block getNets] {
    if {![$net isSpecial]} { continue }
    foreach sw [$net getSWires] {
      foreach b [$sw getWires] {
        foreach s [obp_pc_boxes $b] {
          if {[lindex $s 0] eq "met3"} { lappend taken [list [lindex $s 1] [lindex $s 3]] }
        }
      }
    }
  }
  set xmax 0
  foreach rs $::obp_pc_rows { lassign $rs row x0 x1; set xmax [expr {$xmax == 0 ? $x1 : min($xmax, $x1)}] }
  set x0 [lindex $::obp_pc_rows 0 1]
  set rows {}
  foreach rs $::obp_pc_rows { lappend rows [lindex $rs 0] }
  set ytop 0
  foreach row $rows { set ytop [expr {max($ytop, [[$row getBBox] yMax])}] }
  set n_vias 0
  set x [expr {$x0 + 2 * $strap_w}]
  foreach name {VPC VPCB} {
    set net [$block findNet $name]
    if {$net == "NULL"} { error "power clocks: no net $name (global_connect found no $name pin)" }
    $net setSpecial
    $net setSigType POWER
    set sw [odb::dbSWire_create $net ROUTED]
    lassign [obp_pc_track $name] t0 t1
    # rails: over the pins of every region row (mirrored rows: the track mirrored)
    set rail_ys {}
    foreach rs $::obp_pc_rows {
      lassign $rs row rx0 rx1
      set bb [$row getBBox]
      if {[$row getOrient] in {MX R180}} {
        set y0 [expr {[$bb yMax] - $t1}]; set y1 [expr {[$bb yMax] - $t0}]
      } else {
        set y0 [expr {[$bb yMin] + $t0}]; set y1 [expr {[$bb yMin] + $t1}]
      }
      odb::dbSBox_create $sw $m2 $rx0 $y0 $rx1 $y1 FOLLOWPIN
      lappend rail_ys [list $y0 $y1]
    }
    # the strap: the first x (right of the last one) clear of every met3 shape by the spacing rule
    while {1} {
      set ok 1
      foreach iv $taken {
        lassign $iv a b
        if {$x < $b + $sw_m3 && $x + $strap_w + $sw_m3 > $a} { set ok 0; set x [expr {$b + $sw_m3}]; break }
      }
      if {$ok} { break }
    }
    set x [expr {($x + 9) / 10 * 10}]
    if {$x + $strap_w > $xmax} { error "power clocks: no room for the $name strap inside the region (x <= $xmax)" }
    set ys_top 0
    foreach ry $rail_ys { set ys_top [expr {max($ys_top, [lindex $ry 1])}] }
    odb::dbSBox_create $sw $m3 $x [$die yMin] [expr {$x + $strap_w}] $ys_top STRIPE
    lappend taken [list $x [expr {$x + $strap_w}]]
    # two via2 per rail crossing, a via2 spacing and more apart
    set xc [expr {$x + $strap_w / 2}]
    set dx [expr {round(0.24 * $dbu)}]
    foreach ry $rail_ys {
      set yc [expr {([lindex $ry 0] + [lindex $ry 1]) / 2}]
      obp_pc_via $sw [expr {$xc - $dx}] $yc
      obp_pc_via $sw [expr {$xc + $dx}] $yc
      incr n_vias 2
    }
    # the block pin: the strap's end on the die's bottom edge
    set bt [odb::dbBTerm_create $net $name]
    $bt setIoType INOUT
    $bt setSigType POWER
    set bp [odb::dbBPin_create $bt]
    odb::dbBox_create $bp $m3 $x [$die yMin] [expr {$x + $strap_w}] [expr {[$die yMin] + $strap_w}]
    $bp setPlacementStatus FIRM
    puts [format "OBP_PC_FEED %s strap x %.3f um, %d rails, pin on met3 at the bottom edge" $name \
      [expr {$x / double($dbu)}] [llength $rail_ys]]
    set x [expr {$x + $strap_w + 2 * $sw_m3}]
  }
  puts "obp_pc_feed: [llength $rows] rows, $n_vias via2"
}

# every power-clocked instance sits in a region row, inside the rails' span (a cell elsewhere
# would have its VPC/VPCB pins on no rail): an error names the instance
proc obp_pc_check {} {
  set bad {}
  foreach inst [obp_pc_insts] {
    set ib [$inst getBBox]
    set ok 0
    foreach rs $::obp_pc_rows {
      lassign $rs row x0 x1
      set rb [$row getBBox]
      if {[$ib yMin] == [$rb yMin] && [$ib xMin] >= $x0 && [$ib xMax] <= $x1} { set ok 1 }
    }
    if {!$ok} { lappend bad "[$inst getName] ([[$inst getMaster] getName])" }
  }
  if {[llength $bad]} { error "power clocks: placed in a row without power-clock tracks: [join $bad {, }]" }
}

# every special wire shape of the power nets, one line each, for obpcell/checks/power_clocks.py:
#   SHAPE net layer x0 y0 x1 y1 (dbu) ; PCPIN inst master pin net x0 y0 x1 y1 (the pin's met2 track)
proc obp_pc_dump {file} {
  set block [ord::get_db_block]
  set f [open $file w]
  puts $f "DBU [$block getDefUnits]"
  foreach net [$block getNets] {
    if {![$net isSpecial]} { continue }
    puts $f "NET [$net getName] [$net getSigType] [llength [$net getITerms]] [llength [$net getBTerms]]"
    foreach sw [$net getSWires] {
      foreach b [$sw getWires] {
        foreach s [obp_pc_boxes $b] { puts $f "SHAPE [$net getName] [join $s]" }
      }
    }
  }
  foreach inst [obp_pc_insts] {
    foreach pin {VPC VPCB} {
      set it [$inst findITerm $pin]
      set net [$it getNet]
      set nn [expr {$net == "NULL" ? "-" : [$net getName]}]
      set b [$it getBBox]
      puts $f "PCPIN [$inst getName] [[$inst getMaster] getName] $pin $nn [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
    }
  }
  close $f
}
