* Filler of 4 sites: rails, wells and taps, no device
.SUBCKT fill_4 VDD VSS
.ENDS fill_4
