# Pin access of the row cells

# Floorplan
# The margins hold the ports and their routes. Keep them whole sites and rows,
# because initialize_floorplan snaps the core to the site grid.
set margin_x 4.60
set margin_y 5.44

# Pins and routing
set port_horizontal_layer met3
set port_vertical_layer met2
set bottom_layer li1
set top_layer met5

# Read the library and the top
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(SC_LEF)
read_verilog $::env(NETLIST)
link_design pins_top
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
puts "pins: linked [llength [$block getInsts]] instances"

# Group the instances by cell, tap first
set tap $::env(TAP_CELL_NAME)
set cells {}
foreach instance [$block getInsts] {
  dict lappend cells [[$instance getMaster] getName] [$instance getName]
}
if {![dict exists $cells $tap]} {
  error "pins: the top has no $tap"
}
set order [concat [list $tap] [lsort [lsearch -all -inline -not -exact [dict keys $cells] $tap]]]

# Size the rows to hold one tap and two of every other cell
set row_width 0
foreach cell $order {
  set width [[[ord::get_db] findMaster $cell] getWidth]
  set row_width [expr {$row_width + ($cell eq $tap ? 1 : 2) * $width}]
}
set row_width [expr {double($row_width) / $dbu}]
set row_height [expr {double([[[ord::get_db] findMaster $tap] getHeight]) / $dbu}]

# Make an N row and an FS row
set core [list $margin_x $margin_y [expr {$margin_x + $row_width}] [expr {$margin_y + 2 * $row_height}]]
set die [list 0 0 [expr {2 * $margin_x + $row_width}] [expr {2 * $margin_y + 2 * $row_height}]]
initialize_floorplan -site $::env(PLACE_SITE) -die_area $die -core_area $core

# Put li1 on the cells' columns and track rows, from the rule table
source $::env(TRACKS)

# Take pitch and offset of the metals from the technology LEF
foreach layer {met1 met2 met3 met4 met5} {
  make_tracks $layer
}

# Check the rows
set rows [$block getRows]
set row_orientations [lmap row $rows {$row getOrient}]
if {$row_orientations ne {R0 MX}} {
  error "pins: the floorplan has rows $row_orientations, expected R0 MX (N and FS)"
}

# Place each row's tap, then every cell unflipped and mirrored
set mirrored {R0 MY MX R180}
set lef_names {R0 N MY FN MX FS R180 S}
set placed 0
for {set index 0} {$index < 2} {incr index} {
  set row [lindex $rows $index]
  set unflipped [$row getOrient]
  lassign [$row getOrigin] x y
  foreach cell $order {
    set names [lsort -dictionary [dict get $cells $cell]]
    if {$cell eq $tap} {
      set placements [list [lindex $names $index] $unflipped]
    } else {
      set placements [list [lindex $names [expr {2 * $index}]] $unflipped \
                          [lindex $names [expr {2 * $index + 1}]] [dict get $mirrored $unflipped]]
    }
    foreach {name orientation} $placements {
      if {$name eq ""} {
        error "pins: the top has too few instances of $cell"
      }
      set instance [$block findInst $name]
      $instance setOrient $orientation
      $instance setLocation $x $y
      $instance setPlacementStatus FIRM
      puts "pins: placed $name $cell [dict get $lef_names $orientation] [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]"
      set x [expr {$x + [[$instance getMaster] getWidth]}]
      incr placed
    }
  }
}
if {$placed != [llength [$block getInsts]]} {
  error "pins: placed $placed of [llength [$block getInsts]] instances"
}

# Tie the supplies, which abut through the rails
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

# Place the ports
place_pins -hor_layers $port_horizontal_layer -ver_layers $port_vertical_layer
check_placement -verbose
puts "pins: placed [llength [$block getBTerms]] ports"

# Route
set_routing_layers -signal $bottom_layer-$top_layer
global_route
puts "pins: global route done"
detailed_route -output_drc $::env(RUN_DIR)/drc.rpt
write_def $::env(RUN_DIR)/pins.def

# Count violations and unrouted nets
set violations 0
foreach category [$block getMarkerCategories] {
  incr violations [$category getMarkerCount]
}
set nets 0
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  incr nets
  if {[$net getWire] eq "NULL"} {
    puts "pins: net [$net getName] has no wire"
    incr unrouted
  }
}
puts "pins: finished with $nets nets, $violations violations and $unrouted unrouted nets"
