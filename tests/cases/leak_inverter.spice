* One input, 1 Mohm from VDD to A and 1 Mohm from Y to VSS
.subckt leak_inv A Y VDD VSS
R1 VDD A 1meg
R2 Y VSS 1meg
.ends leak_inv
