# Placement and fill

read_db $::env(RESULTS_DIR)/1_floorplan.odb

# Place
global_placement -density $::env(PLACE_DENSITY) -skip_initial_place
detailed_placement
check_placement -verbose

# Fill the gaps
filler_placement $::env(FILL_CELLS)
check_placement -verbose

write_db $::env(RESULTS_DIR)/2_place.odb
