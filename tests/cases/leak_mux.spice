* Mux ports, 1 Mohm from VDD to A and 1 Mohm from Y to VSS, B and S open
.subckt leak_mux A B S Y VDD VSS
R1 VDD A 1meg
R2 Y VSS 1meg
.ends leak_mux
