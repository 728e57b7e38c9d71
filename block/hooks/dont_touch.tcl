# Flow hooks of the block. The netlist goes in as written: every instance and signal net is
# dont_touch after synthesis, so no step of the flow resizes, buffers or removes anything.
# The power grid's global_connect skips dont_touch instances, so the mark is taken off
# before the grid and put back after it.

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

