# Floorplan, taps and power grid

# Read the library and the netlist
foreach lib $::env(LIB_FILES) {
  read_liberty $lib
}
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(SC_LEF)
read_verilog $::env(NETLIST)
link_design $::env(DESIGN_NAME)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# Size the core from the cells' area, in whole sites and an even count of rows
set site ""
foreach lib [[ord::get_db] getLibs] {
  if {[set found [$lib findSite $::env(PLACE_SITE)]] ne "NULL"} {
    set site $found
  }
}
if {$site eq ""} {
  error "block: no site $::env(PLACE_SITE) in the LEF"
}
set site_width [expr {double([$site getWidth]) / $dbu}]
set row_height [expr {double([$site getHeight]) / $dbu}]
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core_area [expr {$area / $::env(CORE_UTILIZATION)}]
set rows [expr {2 * int(ceil(sqrt($core_area) / $row_height / 2))}]
set sites [expr {int(ceil($core_area / ($rows * $row_height) / $site_width))}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]

# Keep the margins whole rows and sites, so the core stays on the track grid
set margin_x [expr {$::env(CORE_MARGIN_SITES) * $site_width}]
set margin_y $row_height
initialize_floorplan -site $::env(PLACE_SITE) \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
puts "block: $rows rows of $sites sites, cells [format %.1f $area] um2 in a core of [format %.1f [expr {$core_width * $core_height}]] um2"

# Tracks, taps and power
source $::env(TRACKS_TCL)
source $::env(TAPCELL_TCL)
source $::env(PDN_TCL)
pdngen

# Ports on met2 and met3
place_pins -hor_layers met3 -ver_layers met2

write_db $::env(RESULTS_DIR)/1_floorplan.odb
