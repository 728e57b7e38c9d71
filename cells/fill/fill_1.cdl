* Filler of 1 site: rails, wells and taps, no device
.SUBCKT fill_1 VDD VSS
.ENDS fill_1
