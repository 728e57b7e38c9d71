# After the power grid: every instance and signal net is dont_touch again.
source [file join [file dirname [info script]] dont_touch.tcl]
itsel_dont_touch 1
