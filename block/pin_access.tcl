# INPUTS
proc env_or_empty { name } {
  if { [info exists ::env($name)] } {
    return $::env($name)
  }
  return ""
}
set odb_file [env_or_empty PIN_ACCESS_ODB]
set report_file [env_or_empty PIN_ACCESS_REPORT]
set points_file [env_or_empty PIN_ACCESS_POINTS]

# A failed run must not leave an older report behind.
foreach file [list $report_file $points_file] {
  if { $file ne "" } {
    file delete -force $file
  }
}
if { $odb_file eq "" || $report_file eq "" } {
  error "PIN_ACCESS_ODB and PIN_ACCESS_REPORT must both be set"
}

read_db $odb_file
set block [ord::get_db_block]
if { $block eq "NULL" || $block eq "" } {
  error "$odb_file holds no block"
}

# ACCESS POINTS
# Detailed routing leaves its access points in the database. An earlier stage has none, so
# pin_access is run as global_route.tcl runs it, on the layers set_routing_layers stored.
# The platform's met1 to met5 is applied when the block has none.
if { [llength [$block getAccessPoints]] == 0 } {
  if { [$block getMinRoutingLayer] <= 0 || [$block getMaxRoutingLayer] <= 0 } {
    set bottom_layer [env_or_empty MIN_ROUTING_LAYER]
    set top_layer [env_or_empty MAX_ROUTING_LAYER]
    if { $bottom_layer eq "" } { set bottom_layer met1 }
    if { $top_layer eq "" } { set top_layer met5 }
    set_routing_layers -signal $bottom_layer-$top_layer
  }
  set arguments {}
  foreach {variable option} {
    dbProcessNode -db_process_node
    VIA_IN_PIN_MIN_LAYER -via_in_pin_bottom_layer
    VIA_IN_PIN_MAX_LAYER -via_in_pin_top_layer
  } {
    if { [env_or_empty $variable] ne "" } {
      lappend arguments $option $::env($variable)
    }
  }
  pin_access {*}$arguments
}

set points_of_pin [dict create]
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if { $mpin eq "NULL" || $mpin eq "" } {
    continue
  }
  dict lappend points_of_pin $mpin $point
}

# OUR INSTANCES
set instances {}
foreach inst [$block getInsts] {
  if { ![string match sky130_fd_sc_hd__* [[$inst getMaster] getName]] } {
    lappend instances $inst
  }
}
if { [llength $instances] == 0 } {
  error "$odb_file has no instances of our cells"
}
set instances [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $instances]

# CLASSES
# dbMPin::getPinAccess and dbITerm::getAccessPoints reach Tcl as bare SWIG pointers, so their
# sets are rebuilt from dbBlock::getAccessPoints. DRT keeps one set per unique instance class,
# and the classes are told apart here by orientation. Two classes of one master in one
# orientation would need track offsets as well, so that case stops the run.
set class_orient [dict create]
foreach inst $instances {
  set key [list [[$inst getMaster] getName] [$inst getOrient]]
  set index [$inst getPinAccessIdx]
  if { [dict exists $class_orient $key] && [dict get $class_orient $key] != $index } {
    error "[lindex $key 0] in [lindex $key 1] has pin access indices\
      [dict get $class_orient $key] and $index"
  }
  dict set class_orient $key $index
}

proc orient_point { orient x y } {
  switch -- $orient {
    R0 { return [list $x $y] }
    MX { return [list $x [expr { -$y }]] }
    MY { return [list [expr { -$x }] $y] }
    R180 { return [list [expr { -$x }] [expr { -$y }]] }
    default { error "orientation $orient is not handled" }
  }
}

# Points of one pin that fall on its shapes in one orientation, relative to the placed
# cell's lower left corner.
proc points_on_pin { mpin orient points } {
  set master [$mpin getMaster]
  set boxes {}
  foreach box [$mpin getGeometry] {
    lassign [orient_point $orient [$box xMin] [$box yMin]] x1 y1
    lassign [orient_point $orient [$box xMax] [$box yMax]] x2 y2
    lappend boxes [list [$box getTechLayer] \
      [expr { min($x1, $x2) }] [expr { min($y1, $y2) }] \
      [expr { max($x1, $x2) }] [expr { max($y1, $y2) }]]
  }
  lassign [orient_point $orient [$master getWidth] [$master getHeight]] width height
  set shift_x [expr { $width < 0 ? -$width : 0 }]
  set shift_y [expr { $height < 0 ? -$height : 0 }]

  set found {}
  foreach point $points {
    lassign [$point getPoint] x y
    set x [expr { $x - $shift_x }]
    set y [expr { $y - $shift_y }]
    foreach box $boxes {
      lassign $box layer x1 y1 x2 y2
      if { $layer eq [$point getLayer] && $x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2 } {
        lappend found $point
        break
      }
    }
  }
  return $found
}

# Every access point of a pin must land in exactly one of the classes in use, so the split
# reproduces getPinAccess.
set class_points [dict create]
dict for {key index} $class_orient {
  lassign $key master_name orient
  set master [[ord::get_db] findMaster $master_name]
  foreach mterm [$master getMTerms] {
    foreach mpin [$mterm getMPins] {
      set points {}
      if { [dict exists $points_of_pin $mpin] } {
        set points [dict get $points_of_pin $mpin]
      }
      dict set class_points $mpin $index [points_on_pin $mpin $orient $points]
    }
  }
}
dict for {mpin by_class} $class_points {
  set total 0
  set seen [dict create]
  dict for {index points} $by_class {
    foreach point $points {
      if { [dict exists $seen $point] } {
        error "access point on [[$mpin getMTerm] getName] lies in two classes"
      }
      dict set seen $point 1
      incr total
    }
  }
  set stored 0
  if { [dict exists $points_of_pin $mpin] } {
    set stored [llength [dict get $points_of_pin $mpin]]
  }
  if { $total != $stored } {
    set master_name [[$mpin getMaster] getName]
    error "$master_name/[[$mpin getMTerm] getName] has $stored access points\
      but $total lie on its shapes"
  }
}

# REPORT
set lines {}
set point_lines {}
foreach inst $instances {
  set master_name [[$inst getMaster] getName]
  set index [$inst getPinAccessIdx]
  lassign [$inst getLocation] cell_x cell_y
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if { [$mterm getSigType] in {POWER GROUND} } {
      continue
    }
    # Count is the length of dbMPin::getPinAccess()[dbInst::getPinAccessIdx()] summed over the pin's mpins.
    set points {}
    foreach mpin [$mterm getMPins] {
      lappend points {*}[dict get $class_points $mpin $index]
    }
    foreach preferred [$iterm getPrefAccessPoints] {
      if { $preferred ni $points } {
        error "preferred access point of [$inst getName]/[$mterm getName] is not in its class"
      }
    }

    set layers {}
    set via_layers {}
    foreach point $points {
      set layer [$point getLayer]
      lappend layers [$layer getName]
      if { [$point hasAccess UP] } {
        lappend via_layers [[[$layer getUpperLayer] getUpperLayer] getName]
      }
      lassign [$point getPoint] x y
      lappend point_lines [format "%s %s %s %d %d %s %d %d %s" [$inst getName] $master_name \
        [$inst getOrient] $cell_x $cell_y [$mterm getName] $x $y [$layer getName]]
    }
    set layers [join [lsort -unique $layers] ,]
    set via_layers [join [lsort -unique $via_layers] ,]
    if { $layers eq "" } { set layers - }
    if { $via_layers eq "" } { set via_layers - }
    lappend lines [format "%s %s %s %d %s %s" \
      [$inst getName] $master_name [$mterm getName] [llength $points] $layers $via_layers]
  }
}

proc write_lines { file header lines } {
  file mkdir [file dirname $file]
  set stream [open $file.partial w]
  puts $stream $header
  foreach line $lines {
    puts $stream $line
  }
  close $stream
  file rename -force $file.partial $file
}

# Points are relative to the placed cell's lower left corner, as the database keeps them.
if { $points_file ne "" } {
  write_lines $points_file "# instance master orient cell_x cell_y pin x y layer" $point_lines
}
write_lines $report_file "# instance master pin access_points layer via_to" $lines
puts "pin_access: [llength $lines] pins written to $report_file"
