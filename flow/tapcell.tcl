# Well taps
tapcell \
  -distance 13 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
