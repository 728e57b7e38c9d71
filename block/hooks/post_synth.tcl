# After synthesis (here, after the netlist is read as written): keep every instance and signal net.
source [file join [file dirname [info script]] dont_touch.tcl]
itsel_dont_touch 1
