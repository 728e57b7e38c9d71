# Well taps of the itsel_tall rows: the library's tap cell every 14 um, as in the kit's
# sky130hd platform, with no end caps (the library has none; tap stands at the row ends).
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
