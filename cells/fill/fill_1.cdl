* Filler of 1 site1: rails, wells and taps, no device
.SUBCKT fill_1 VDD VSS
.ENDS fill_
