# The power grid's global_connect skips dont_touch instances, so the hooks take the mark
# off before the grid and put it back after it.

proc itsel_dont_touch { value } {
  set block [ord::get_db_block]
  foreach inst [$block getInsts] {
    $inst setDoNotTouch $value
  }
  foreach net [$block getNets] {
    if { [$net getSigType] == "SIGNAL" } {
      $net setDoNotTouch $value
    }
  }
  puts "itsel: dont_touch $value on [llength [$block getInsts]] instances"
}

