# Before the power grid: global_connect skips dont_touch instances, so take the mark off.
source [file join [file dirname [info script]] dont_touch.tcl]
itsel_dont_touch 0
