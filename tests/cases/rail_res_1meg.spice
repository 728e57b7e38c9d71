* Rails joined by 1 Mohm: at 1.8 V the bench must read 1800 nA
.subckt railcell VDD VSS
R1 VDD VSS 1meg
.ends railcell
