* Filler of 2 sites: rails, wells and taps, no device
.SUBCKT fill_2 VDD VSS
.ENDS fill_2
