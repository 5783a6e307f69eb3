set platform $::env(FLOW_HOME)/platforms/sky130hd
set cell_lef $::env(PIN_ACCESS_LEF)
set cell_name $::env(PIN_ACCESS_CELL)
set report [open $::env(PIN_ACCESS_REPORT) w]

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef $cell_lef

set db [ord::get_db]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]

# masters and site
# the cell is taken from the library its own LEF made, so a name shared with a kit cell is no hazard
set cell [[lindex [$db getLibs] end] findMaster $cell_name]
if {$cell eq "NULL"} {
  error "$cell_lef made no master $cell_name"
}
set neighbour [$db findMaster sky130_fd_sc_hd__inv_1]
set site NULL
foreach lib [$db getLibs] {
  if {[$lib findSite unithd] ne "NULL"} {
    set site [$lib findSite unithd]
  }
}
set site_width [$site getWidth]
set site_height [$site getHeight]
set cell_sites [expr {[$cell getWidth] / $site_width}]
set neighbour_sites [expr {[$neighbour getWidth] / $site_width}]
if {[$cell getWidth] % $site_width != 0 || [$cell getHeight] != $site_height} {
  error "$cell_name is not a whole number of unithd sites"
}

proc greatest_divisor {a b} {
  while {$b != 0} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}

proc microns {value} {
  global dbu
  return [format %.3f [expr {double($value) / $dbu}]]
}

proc signal_terms {master} {
  set terms {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      lappend terms $mterm
    }
  }
  return $terms
}

# block, rows and tracks
# any run of phase_count sites holds every phase, so no gap between two placements is wider
set met1_pitch 340
set phase_count [expr {$met1_pitch / [greatest_divisor $site_width $met1_pitch]}]
set row_sites [expr {$phase_count * ($cell_sites + 2 * $neighbour_sites + $phase_count)}]
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pin_access]
$block setDieArea [odb::new_Rect 0 0 [expr {$row_sites * $site_width}] [expr {4 * $site_height}]]
foreach row {0 1 2 3} {
  set row_orient [expr {$row % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block row$row $site 0 [expr {$row * $site_height}] $row_orient HORIZONTAL \
    $row_sites $site_width
}
source $platform/make_tracks.tcl

lassign [[$block findTrackGrid [$tech findLayer met1]] getGridPatternX 0] met1_origin met1_count met1_step
if {$met1_step != $met1_pitch} {
  error "met1 x pitch is $met1_step, not $met1_pitch"
}
set phase_step [expr {$met1_pitch / $phase_count}]

proc phase {site_index} {
  global site_width met1_origin met1_pitch phase_step
  set offset [expr {($site_index * $site_width - $met1_origin) % $met1_pitch}]
  return [expr {$offset / $phase_step}]
}

proc place {master name orient x y} {
  global block
  set inst [odb::dbInst_create $block $master $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus PLACED
  return $inst
}

# placement
# each orientation is placed once at every phase of the site against the met1 x tracks, between two
# kit inverters, with R0 and MY on N rows and MX and R180 on FS rows
set cell_insts {}
puts $report "version [ord::openroad_version] [ord::openroad_git_describe]"
puts $report "cell $cell_name $cell_sites $phase_count"
foreach {orient row} {R0 0 MX 1 MY 2 R180 3} {
  set y [expr {$row * $site_height}]
  set row_orient [expr {$row % 2 ? "MX" : "R0"}]
  set covered {}
  set next_site 0
  while {[llength $covered] < $phase_count} {
    set site_index [expr {$next_site + $neighbour_sites}]
    while {[phase $site_index] in $covered} {
      incr site_index
    }
    set index [phase $site_index]
    lappend covered $index
    set x [expr {$site_index * $site_width}]
    place $neighbour left_${orient}_$index $row_orient [expr {$x - $neighbour_sites * $site_width}] $y
    lappend cell_insts [place $cell cell_${orient}_$index $orient $x $y]
    place $neighbour right_${orient}_$index $row_orient [expr {$x + $cell_sites * $site_width}] $y
    puts $report "instance cell_${orient}_$index $orient $index [microns $x] [microns $y]"
    set next_site [expr {$site_index + $cell_sites + $neighbour_sites}]
  }
}

# one net per signal pin
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] ni {POWER GROUND}} {
      $iterm connect [odb::dbNet_create $block "[$inst getName]_[[$iterm getMTerm] getName]"]
    }
  }
}

proc connect_cell_pins {pins} {
  global block cell_insts
  foreach inst $cell_insts {
    foreach iterm [$inst getITerms] {
      set pin [[$iterm getMTerm] getName]
      if {[$iterm getSigType] in {POWER GROUND}} {
        continue
      }
      if {$pin in $pins} {
        $iterm connect [$block findNet "[$inst getName]_$pin"]
      } else {
        $iterm disconnect
      }
    }
  }
}

# the router's own access type (dbAccessType) has no Tcl wrapper, so each point is typed by where it
# sits against the tracks instead: its layer's tracks across the layer, then the next layer up's
proc track_place {coordinate pattern} {
  if {$pattern eq ""} {
    return none
  }
  lassign $pattern origin count step
  set offset [expr {($coordinate - $origin) % $step}]
  if {$offset == 0} {
    return on
  } elseif {2 * $offset == $step} {
    return half
  }
  return off
}

proc track_pattern {layer axis} {
  global block
  if {$layer eq "NULL"} {
    return ""
  }
  set grid [$block findTrackGrid $layer]
  if {$grid eq "NULL"} {
    return ""
  }
  if {$axis eq "x" && [$grid getNumGridPatternsX] > 0} {
    return [$grid getGridPatternX 0]
  }
  if {$axis eq "y" && [$grid getNumGridPatternsY] > 0} {
    return [$grid getGridPatternY 0]
  }
  return ""
}

proc access_type {layer x y} {
  set upper [$layer getUpperLayer]
  if {$upper ne "NULL"} {
    set upper [$upper getUpperLayer]
  }
  if {[$layer getDirection] eq "VERTICAL"} {
    return "[track_place $x [track_pattern $layer x]]/[track_place $y [track_pattern $upper y]]"
  }
  return "[track_place $y [track_pattern $layer y]]/[track_place $x [track_pattern $upper x]]"
}

proc access_point_ids {} {
  global block
  set ids {}
  foreach point [odb::dbBlock_getAccessPoints $block] {
    dict set ids [$point getId] 1
  }
  return $ids
}

# an mpin's lists of points per unique instance have no Tcl wrapper either, so each list is found
# as the points that clearing it destroys; every point is read before anything is cleared
proc write_access_points {pins} {
  global block cell cell_insts report
  foreach point [odb::dbBlock_getAccessPoints $block] {
    set xy([$point getId]) [$point getPoint]
    set layer([$point getId]) [$point getLayer]
  }
  set indices {}
  foreach inst $cell_insts {
    if {[$inst getPinAccessIdx] ni $indices} {
      lappend indices [$inst getPinAccessIdx]
    }
  }
  foreach mterm [signal_terms $cell] {
    if {[$mterm getName] ni $pins} {
      continue
    }
    foreach index $indices {
      set points($index,[$mterm getName]) {}
      if {$index < 0} {
        continue
      }
      foreach mpin [$mterm getMPins] {
        set destroyed [access_point_ids]
        $mpin clearPinAccess $index
        foreach id [dict keys [access_point_ids]] {
          dict unset destroyed $id
        }
        lappend points($index,[$mterm getName]) {*}[dict keys $destroyed]
      }
    }
  }

  foreach inst $cell_insts {
    set name [$inst getName]
    set orient [$inst getOrient]
    lassign [$inst getLocation] x0 y0
    foreach mterm [signal_terms $cell] {
      set pin [$mterm getName]
      if {$pin ni $pins} {
        continue
      }
      set ids $points([$inst getPinAccessIdx],$pin)
      foreach id $ids {
        lassign $xy($id) dx dy
        set x [expr {$x0 + $dx}]
        set y [expr {$y0 + $dy}]
        set type [access_type $layer($id) $x $y]
        puts $report "ap $name $orient $pin [microns $x] [microns $y] [$layer($id) getName] $type"
      }
      puts $report "count $name $orient $pin [llength $ids]"
    }
  }
}

# pin access
# the router stops at a pin with no access point (DRT-0073) and then writes no point at all, so the
# pins it names are dropped and the pass is run again to count the points of the others
set_routing_layers -signal met1-met5
set pins {}
foreach mterm [signal_terms $cell] {
  lappend pins [$mterm getName]
}
while {[llength $pins] > 0} {
  connect_cell_pins $pins
  puts $report "pass $pins"
  utl::teeStringBegin
  set failed [catch {pin_access} message]
  set log [utl::teeStringEnd]
  if {!$failed} {
    write_access_points $pins
    break
  }
  puts $report "error $message"
  set dropped {}
  foreach {line pin} [regexp -all -inline {No access point for cell_[^/ ]+/(\S+) } $log] {
    if {$pin in $pins && $pin ni $dropped} {
      lappend dropped $pin
    }
  }
  if {[llength $dropped] == 0} {
    break
  }
  set pins [lmap pin $pins {expr {$pin in $dropped ? [continue] : $pin}}]
}
puts $report end
close $report
